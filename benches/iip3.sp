iselna two-tone intercept at 24.0 and 24.1 GHz, two input levels
.include circuits/iselna.sp
.include benches/iip3_tones.inc
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 {vdd}
rs src rf_in 50
rl rf_out 0 50

* LEVELS AND TOLERANCES
* The intercept is read at -30 dBm per tone, with -36 dBm for the IM3 slope. From -30 to -24 dBm
* the upper product already rises at 3.55 dB/dB (tt, extracted, these options on a 2 ps grid),
* outside the post's 2.5 to 3.5, so a higher level would be refused.
* reltol is a thousand times tighter than the default and trtol a thousand times looser, so
* Newton converges far below IM3 while the truncation-error control leaves the 1 ps grid's
* steps alone. Steps chosen by the truncation error follow the beat envelope and put their
* error on the IM3 bins, where the empty bins never see it. With the default trtol, IM3 at
* -36 dBm read 1.6 dB low at reltol 1e-5 and 3 to 4 dB low at 1e-6, against these options on
* a 1 or 2 ps grid or at reltol 1e-7, which agree within 0.05 dB (tt, extracted).
.option num_threads=1 reltol=1e-6 vntol=1e-9 abstol=1e-15 trtol=7000

* The run starts from the operating point, which holds the started bias and the HBTs' own
* heating, so no supply ramp is stepped at the tolerances above: on the extracted cells with
* wire resistance that ramp alone took over 30 minutes. The operating point must put Q1
* between 3 and 10 mA, or no raw file is written and the post fails. Both tones are zero until
* 10 ns, step up after 30 ns and are read over the last 20 ns of each level (two beat periods),
* on the 1 ps grid of iip3_tones.inc. The run stops 20 fs past the last grid point, because
* a stop on it left a last step of 1e-24 s, which ngspice refused as a time step too small.
.control
save v(src) v(rf_out) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb)
op
let icore_ma = 1000 * (i(l.xdut.xinductors.le) - i(l.xdut.xinductors.lb))
print icore_ma
set started = 0
if icore_ma > 3
  if icore_ma < 10
    set started = 1
  end
end
if $started = 1
  tran 1p 70.00002n 0 1p
  let tran_points = length(time)
  print tran_points
  write iip3.raw v(src) v(rf_out)
else
  echo "error: Q1 runs $&icore_ma mA at the operating point, outside 3 to 10 mA"
end
.endc
.end
