Iselna in its chip: S-parameters from 0.1 to 200 GHz and noise at 24 GHz with the integration allowance
.include circuits/iselna.sp
.include benches/chip.inc
.option num_threads=1

.control
* wiring beyond the estimates at Q1's base and at Le
let rbase = @r.xdut.rbase[resistance] + 5
let le = @l.xdut.xinductors.le[inductance] + 20e-12
alter r.xdut.rbase = $&rbase
alter l.xdut.xinductors.le = $&le

op
let ic_ma = 1000 * (i(l.xdut.xinductors.le) - i(l.xdut.xinductors.lb))
print ic_ma

* The stop lies one point past 200 GHz, so the band is covered.
sp dec 200 0.1G 202G
write environment_sp.raw

* The port sources stay 50 ohm and noiseless outside .sp, so vp1 is the noise input.
noise v(rf_out) vp1 lin 1 24e9 24e9 1
write environment_noise.raw
.endc
.end
