* iselna
.subckt iselna rf_in rf_out vcc vss
xmatch rf_in bias b iselna_match
xcore b e c vcas vcc vss iselna_cascode
xdegen e vss iselna_degen
xload c rf_out vcc vss iselna_load
xmirror iref bias vcas vcc vss iselna_mirror
xptat iref vcc vss iselna_ptat
.ends iselna
