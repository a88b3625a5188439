Iselna kick: ringing after a 1 ps, 1 mA current pulse into mid and into c

.option num_threads=1

* AMPLIFIER
* Drawn strap, feed and return estimates in, 50 ohm at both ports.
.include benches/wiring.inc
rsource rf_in 0 50
rload rf_out 0 50

* KICKS
* Two runs from the same operating point, one pulse each, 100 ps after the start.
ikmid 0 xcore.mid pulse(0 1m 100p 0.1p 0.1p 0.9p 1)
ikc 0 c pulse(0 0 100p 0.1p 0.1p 0.9p 1)

.control
save v(xcore.mid) v(c) v(vcas) v(rf_out) i(l.xdegen.l1) i(l.xmatch.l1) i(vcc)

* The plain operating point lands on the started bias here, as in the sp bench; the post
* refuses a run whose Q1 current is outside its window (3 to 10 mA).
op
let ic1_ma = 1000 * (i(l.xdegen.l1) - i(l.xmatch.l1))
let ib1_ua = 1e6 * i(l.xmatch.l1)
let supply_ma = -1000 * i(vcc)
print ic1_ma ib1_ua supply_ma

tran 0.2p 2.1n 0 0.2p
write kick_mid.raw v(xcore.mid) v(c) v(vcas) v(rf_out) i(l.xdegen.l1) i(l.xmatch.l1)

alter @ikmid[pulse] = [ 0 0 100p 0.1p 0.1p 0.9p 1 ]
alter @ikc[pulse] = [ 0 1m 100p 0.1p 0.1p 0.9p 1 ]
tran 0.2p 2.1n 0 0.2p
write kick_c.raw v(xcore.mid) v(c) v(vcas) v(rf_out) i(l.xdegen.l1) i(l.xmatch.l1)
.endc

.end
