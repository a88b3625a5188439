Iselna PTAT reference, start-up and output current into the bias mirror

.option num_threads=1 method=gear reltol=1e-4

* SUPPLY RAMP
vsupply vcc 0 pwl(0 0 10u {vdd})
vref_supply vcc vcc_ref 0
vcascode vcas 0 pwl(0 0 10u {0.98*vdd})

* REFERENCE
.include circuits/iselna.sp
xref iref_out pg na sn vcc_ref 0 iselna_ptat
vref_out iref_out iref 0

* NEXT STAGE
xmirror iref bias vcas vcc 0 iselna_mirror
lchoke bias q1_base 2n
xq1a vcc q1_base 0 0 npn13G2 Nx=5
xq1b vcc q1_base 0 0 npn13G2 Nx=5
xq1c vcc q1_base 0 0 npn13G2 Nx=5
xq1d vcc q1_base 0 0 npn13G2 Nx=5

btemp temp_c 0 v=temper

.control
save time v(vcc) v(vcc_ref) v(iref) v(temp_c) i(vref_supply) i(vref_out)
save v(xref.pg) v(xref.na) v(xref.sn)
tran 10n 40u 0 50n

* SETTLED VALUES
let last = length(time) - 1
let iout = i(vref_out)
let iref_ua = iout[last] * 1e6
let tkelvin = v(temp_c)[last] + 273.15
let iref_over_t_na_per_k = iref_ua * 1e3 / tkelvin
let out_vsd_v = v(vcc)[last] - v(iref)[last]
print iref_ua iref_over_t_na_per_k out_vsd_v

* START-UP TIME
* The last sample outside a 5% band around the settled current, less the ramp end. No figure is
* printed when the reference settles below half of its design value, so a dead reference fails.
let design_ua = 300 * tkelvin / 300.15
let outside = abs(iout - iout[last]) gt 0.05 * abs(iout[last])
let start_us = (vecmax(time * outside) - 10u) * 1e6
if start_us < 0
  let start_us = 0
end
if iref_ua > 0.5 * design_ua
  print start_us
else
  echo "reference settled at $&iref_ua uA, below half of $&design_ua uA"
end

* OWN SUPPLY CURRENT
* The two legs of the core pair and the start-up branch, that is the reference's supply current
* less iref. Extraction renumbers the devices, so the branch is not split out here.
let own_supply_ua = (i(vref_supply)[last] - iout[last]) * 1e6
let vcc_ua = i(vref_supply)[last] * 1e6
print own_supply_ua vcc_ua

* LV TERMINAL STRESS
* Every sg13_lv device of the reference has source and bulk on vcc_ref, its gate on pg and its
* drain on pg, na, iref_out or sn. The window opens at the end of the ramp.
let late = time ge 10u
let vsup = v(vcc_ref)
let lv_vmax_v = vecmax(abs(vsup - v(xref.pg)) * late)
let pair = vecmax(abs(vsup - v(xref.na)) * late)
if pair > lv_vmax_v
  let lv_vmax_v = pair
end
let pair = vecmax(abs(vsup - v(iref)) * late)
if pair > lv_vmax_v
  let lv_vmax_v = pair
end
let pair = vecmax(abs(vsup - v(xref.sn)) * late)
if pair > lv_vmax_v
  let lv_vmax_v = pair
end
let pair = vecmax(abs(v(xref.pg) - v(xref.na)) * late)
if pair > lv_vmax_v
  let lv_vmax_v = pair
end
let pair = vecmax(abs(v(xref.pg) - v(iref)) * late)
if pair > lv_vmax_v
  let lv_vmax_v = pair
end
let pair = vecmax(abs(v(xref.pg) - v(xref.sn)) * late)
if pair > lv_vmax_v
  let lv_vmax_v = pair
end
print lv_vmax_v
.endc

.end
