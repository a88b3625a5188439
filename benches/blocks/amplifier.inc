* RF path and bias mirror of the amplifier, without the reference
.include ../../circuits/iselna.sp
xmatch rf_in bias iselna_match
xcore b e c mid vcas vcc 0 iselna_cascode
xinductors bias b e 0 c vcc iselna_inductors
xload c rf_out vcc 0 0 iselna_load
xmirror iref bias vcas vcc 0 iselna_mirror
xw1 bias 0 cparasitic c=5f
xw2 b 0 cparasitic c=5f
xw3 c 0 cparasitic c=6f
xw4 rf_out 0 cparasitic c=5f
