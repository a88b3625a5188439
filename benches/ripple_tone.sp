iselna 24 GHz tone under 5 mV of supply ripple at 100 MHz and 1 GHz
.include circuits/iselna.sp

* RIPPLED COPY
xdut rf_in rf_out vcc 0 iselna
vsupply supply 0 {vdd}
vripple1 vcc ripple1 sin(0 5m 100meg 0)
vripple2 ripple1 supply sin(0 5m 1g 0)
rs src rf_in 50
rl rf_out 0 50

* QUIET COPY
* Same tone on the clean supply: its sidebands are the simulator's own floor.
xquiet quiet_in quiet_out supply 0 iselna
rs_quiet src quiet_in 50
rl_quiet quiet_out 0 50

* TONE AND TIME GRIDS
* The run starts from the operating point, as in iip3.sp, since a supply ramp stepped at these
* tolerances took over 30 minutes on the extracted cells. The ripple starts at once, on a
* 50 ps grid, since TMAX would alias 1 GHz, and the -30 dBm tone 80 ns later, so the bias
* network has settled to the ripple; the post reads the last 10 ns. The tone's 2 ps grid sits
* 1 ps off the ripple's: where the two grids nearly met, a step of 2.5e-21 s stopped the run
* at "timestep too small" (tt, extracted). The run stops 20 fs past the ripple grid's last
* point for the same reason.
vtone src 0 sin(0 20m 24g 80n)
vgrid_ripple grid_ripple 0 pwl(0 0 50p 0) r=0
vgrid_tone grid_tone 0 pwl(0 0 80001p 0 80003p 0) r=80001p

* Tolerances as in iip3.sp: the sidebands sit 50 to 70 dB under the tone.
.option num_threads=1 reltol=1e-6 vntol=1e-9 abstol=1e-15 trtol=7000

.control
save v(vcc) v(rf_out) v(quiet_out) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb)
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
  tran 1n 100.00002n 0 2n
  let tran_points = length(time)
  print tran_points
  write ripple_tone.raw v(vcc) v(rf_out) v(quiet_out)
else
  echo "error: Q1 runs $&icore_ma mA at the operating point, outside 3 to 10 mA"
end
.endc
.end
