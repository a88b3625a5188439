iselna 24 GHz tone after a supply ramp
.include circuits/iselna.sp
.include benches/function_tone.inc
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 pwl(0 0 1u {vdd})
rs src rf_in 50
rl rf_out 0 50
.option num_threads=1

* The tone is zero until 7.997 us and is sampled at 1 ps only over its last 3 ns,
* and TMAX stays at 2 ns, so the ramp and settling take a few thousand steps.
.control
save v(src) v(rf_out) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb)
tran 1n 8u 0 2n
* Q1's collector current from the inductors of the undrawn blocks, since extraction renumbers the HBTs
let icore = i(l.xdut.xinductors.le) - i(l.xdut.xinductors.lb)
meas tran icore_avg avg icore from=7.99u to=7.997u
let icore_ma = icore_avg * 1e3
let tran_points = length(time)
print icore_ma
print tran_points
write function.raw v(src) v(rf_out)
.endc
.end
