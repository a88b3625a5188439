iselna two-tone intercept at 24.0 and 24.1 GHz
.include circuits/iselna.sp
.include benches/iip3_tones.inc
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 pwl(0 0 1u {vdd})
rs src rf_in 50
rl rf_out 0 50
.option num_threads=1

* Both tones start at 7.978 us and are sampled at 0.5 ps. The last 20 ns hold
* two beat periods of 10 ns, the first 2 ns let the input and output networks settle.
.control
save v(src) v(rf_out)
tran 1n 8u 0 2n
let tran_points = length(time)
print tran_points
write iip3.raw v(src) v(rf_out)
.endc
.end
