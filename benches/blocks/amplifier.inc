* RF path and bias mirror of the amplifier, without the reference
.include ../../circuits/iselna.sp
xmatch rf_in bias b iselna_match
xcore b e c vcas vcc 0 iselna_cascode
xdegen e 0 iselna_degen
xload c rf_out vcc 0 iselna_load
xmirror iref bias vcas vcc 0 iselna_mirror
