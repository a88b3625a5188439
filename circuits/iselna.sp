* iselna
.include iselna_match.sp
.include iselna_cascode.sp
.include iselna_degen.sp
.include iselna_load.sp
.include iselna_mirror.sp
.include iselna_ptat.sp

.subckt iselna rf_in rf_out vcc vss
xmatch rf_in bias b iselna_match
xcore b e c vcas vcc vss iselna_cascode
xdegen e vss iselna_degen
xload c rf_out vcc vss iselna_load
xmirror iref bias vcas vcc vss iselna_mirror
xptat iref vcc vss iselna_ptat
.ends iselna
