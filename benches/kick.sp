Iselna kick: ringing after a 1 ps, 1 mA current pulse into mid and into c

.option num_threads=1

* FIGURE
* The post reads the decay of the slowest ringing with 50 ohm at both ports, including modes
* above the top of any S-parameter sweep. It is not a stability margin, which stays with mu. A
* return inductance or a reactive source that takes mu below 1 can still ring down here.

* AMPLIFIER
* The drawn strap, feed and return estimates, with their working, are in circuits/iselna.sp.
* 50 ohm at both ports.
.include circuits/iselna.sp
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 {vdd}
rsource rf_in 0 50
rload rf_out 0 50

* KICKS
* Two runs from the same operating point, one pulse each, 100 ps after the start.
ikmid 0 xdut.xcore.mid pulse(0 1m 100p 0.1p 0.1p 0.9p 1)
ikc 0 xdut.c pulse(0 0 100p 0.1p 0.1p 0.9p 1)

.control
save v(xdut.xcore.mid) v(xdut.c) v(xdut.xcore.vcas) v(rf_out) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb) i(vcc)

* The plain operating point lands on the started bias here, as in the sp bench; the post
* refuses a run whose Q1 current is outside its window (3 to 10 mA).
op
let ic1_ma = 1000 * (i(l.xdut.xinductors.le) - i(l.xdut.xinductors.lb))
let ib1_ua = 1e6 * i(l.xdut.xinductors.lb)
let supply_ma = -1000 * i(vcc)
print ic1_ma ib1_ua supply_ma

tran 0.2p 2.1n 0 0.2p
write kick_mid.raw v(xdut.xcore.mid) v(xdut.c) v(xdut.xcore.vcas) v(rf_out) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb)

alter @ikmid[pulse] = [ 0 0 100p 0.1p 0.1p 0.9p 1 ]
alter @ikc[pulse] = [ 0 1m 100p 0.1p 0.1p 0.9p 1 ]
tran 0.2p 2.1n 0 0.2p
write kick_c.raw v(xdut.xcore.mid) v(xdut.c) v(xdut.xcore.vcas) v(rf_out) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb)
.endc

.end
