iselna input 1 dB compression, 24 GHz tone stepped in level
.include circuits/iselna.sp
.include benches/p1db_tone.inc
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 pwl(0 0 1u {vdd})
rs src rf_in 50
rl rf_out 0 50

* Gear integration at the default reltol, because Q2 stops the run on "timestep too small" once
* the drive nears saturation. With the strap estimates in, reltol 1e-4 stopped at -11 dBm and
* gear at second order with gmin of 1e-11 S at -10 dBm (tt). With revision C's 1 dB more gain
* at tt the run stopped in its -12 dBm level, so the levels end at -12.5 dBm, where the gain
* has fallen 1.01 dB at tt and 1.11 dB at slow_cold.
.option num_threads=1 reltol=1e-3 method=gear

* The tone is zero until 7.88 us and steps up every 15 ns, read over the last 3 ns of each
* level. 12 ns of settling is about three time constants of both the mirror's RB and Cin
* (about 4 ns) and the npn13G2 thermal network (rth cth of the card, about 5 ns at Nx = 5);
* the post refuses a level whose output still moves across its window.
.control
save v(src) v(rf_out) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb)
tran 1n 8u 0 2n
let icore = i(l.xdut.xinductors.le) - i(l.xdut.xinductors.lb)
meas tran icore_avg avg icore from=7.87u to=7.88u
let icore_ma = icore_avg * 1e3
let tran_points = length(time)
print icore_ma
print tran_points
write p1db.raw v(src) v(rf_out)
.endc
.end
