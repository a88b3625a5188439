* AMPLIFIER IN ITS CHIP
* chip_gnd is the amplifier's joined ground, and both ports return to 0 through the common
* inductance. The values are the integration allowance.
.param lcommon_h=10p lsupply_h=1n cpad_f=40f cc_f=5f
xdut pad rf_out vcc_chip chip_gnd iselna
lcommon chip_gnd 0 {lcommon_h}
lsupply vcc_chip vcc {lsupply_h}
vcc vcc 0 {vdd}
cpad pad 0 {cpad_f}
cc xdut.c chip_gnd {cc_f}
vp1 pad 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
