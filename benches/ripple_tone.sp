iselna 24 GHz tone under 5 mV of supply ripple at 100 MHz and 1 GHz
.include circuits/iselna.sp

* RIPPLED COPY
xdut rf_in rf_out vcc 0 iselna
vsupply supply 0 pwl(0 0 1u {vdd})
vripple1 vcc ripple1 sin(0 5m 100meg 7.9u)
vripple2 ripple1 supply sin(0 5m 1g 7.9u)
rs src rf_in 50
rl rf_out 0 50

* QUIET COPY
* Same tone on the clean supply: its sidebands are the simulator's own floor.
xquiet quiet_in quiet_out supply 0 iselna
rs_quiet src quiet_in 50
rl_quiet quiet_out 0 50

* TONE AND TIME GRIDS
* -30 dBm from 7.98 us, read over the last 10 ns. The ripple starts 80 ns earlier so the bias
* network has settled to it, on a 50 ps grid, since TMAX would alias 1 GHz. The tone's 2 ps
* grid sits 1 ps off the ripple's: where the two grids nearly met, a step of 2.5e-21 s stopped
* the run at "timestep too small" (tt, extracted).
vtone src 0 sin(0 20m 24g 7.98u)
vgrid_ripple grid_ripple 0 pwl(0 0 7.9u 0 7900050p 0) r=7.9u
vgrid_tone grid_tone 0 pwl(0 0 7980001p 0 7980003p 0) r=7980001p

* Tolerances as in iip3.sp: the sidebands sit 50 to 70 dB under the tone.
.option num_threads=1 reltol=1e-6 vntol=1e-9 abstol=1e-15 trtol=7000

.control
save v(vcc) v(rf_out) v(quiet_out)
tran 1n 8u 0 2n
let tran_points = length(time)
print tran_points
write ripple_tone.raw v(vcc) v(rf_out) v(quiet_out)
.endc
.end
