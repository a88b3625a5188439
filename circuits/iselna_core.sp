* iselna_core
.include iselna_match.sp
.include iselna_cascode.sp
.include iselna_load.sp
.include iselna_mirror.sp
.include iselna_ptat.sp

.subckt iselna_core rf_in rf_out bias b e c vcc vss vss_load
* Everything of the amplifier but the inductors and the ESD. bias and b are Lb's ends, e is Le's
* top and c is Lc's lower end; vcc is also Lc's upper end. vss is the substrate, the cascode's
* return and the bias blocks' ground; vss_load is the load's return.
xmatch rf_in bias iselna_match
xcascode b e c mid vcas vcc vss iselna_cascode
xload c rf_out vcc vss_load vss iselna_load
xmirror iref bias vcas vcc vss iselna_mirror
xptat iref pg na sn vcc vss iselna_ptat
.ends iselna_core
