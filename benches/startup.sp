Iselna start-up from a 10 us supply ramp
.include circuits/iselna.sp

.option num_threads=1 method=gear reltol=1e-4

* DUT AND PORTS
vsupply vcc 0 pwl(0 0 10u {vdd})
xdut rf_in rf_out vcc 0 iselna
rsource rf_in 0 50
rload rf_out 0 50

.control
save time v(vcc) i(vsupply) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb)
save v(xdut.xcore.iref) v(xdut.xcore.pg) v(xdut.xcore.na) v(xdut.xcore.sn)
tran 50n 40u 0 100n

* REFERENCE OUTPUT CURRENT
* Extraction renumbers the output PMOS and the replica, so no probe of iref survives. It is derived
* from Q1's collector current, I(Le) - I(Lb), which the mirror holds at twenty times iref (6.00 mA on
* 300 uA at tt). The mirror's own time constant (RB into Cin, about 4 ns by hand) is far below the
* microseconds of the 5% band, so the settling time is the reference's own.
* The raw file holds plain names (iref_out in A, v_* in V) so they need no quoting on a command line.
let iref_out = (i(l.xdut.xinductors.le) - i(l.xdut.xinductors.lb)) / 20
let v_vcc = v(vcc)
let v_pg = v(xdut.xcore.pg)
let v_na = v(xdut.xcore.na)
let v_iref = v(xdut.xcore.iref)
let v_sn = v(xdut.xcore.sn)
settype notype iref_out v_vcc v_pg v_na v_iref v_sn
write startup.raw iref_out v_vcc v_pg v_na v_iref v_sn

* LV TERMINAL STRESS
* Every pair of d, g, s and b of each sg13_lv device, from the end of the ramp on.
define larger(x, y) (x + y + abs(x - y)) / 2
define worst_pair(d, g, s, b) larger(larger(larger(abs(d - s), abs(g - s)), larger(abs(g - d), abs(d - b))), larger(abs(s - b), abs(g - b)))
let late = time ge 10u
let stress_m1 = vecmax(worst_pair(v_pg, v_pg, v_vcc, v_vcc) * late)
let stress_m2 = vecmax(worst_pair(v_na, v_pg, v_vcc, v_vcc) * late)
let stress_mout = vecmax(worst_pair(v_iref, v_pg, v_vcc, v_vcc) * late)
let stress_msense = vecmax(worst_pair(v_sn, v_pg, v_vcc, v_vcc) * late)
let lv_vmax_v = vecmax(larger(larger(stress_m1, stress_m2), larger(stress_mout, stress_msense)))

* SUPPLY POWER
* Trapezoidal time average over the last 5 us, since the time step is not uniform.
let points = length(time)
let step = time[1,points-1] - time[0,points-2]
let power = -v_vcc * i(vsupply)
let midpoint = (power[1,points-1] + power[0,points-2]) / 2
let window = time[1,points-1] gt 35u
let power_mw = 1e3 * mean(midpoint * step * window) / mean(step * window)

let iref_end_ua = iref_out[points-1] * 1e6
echo "reference output current at the end of the run: $&iref_end_ua uA"
echo "lv_vmax_v = $&lv_vmax_v"
echo "power_mw = $&power_mw"
.endc

.end
