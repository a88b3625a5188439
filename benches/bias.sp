Iselna core current over supply and temperature from a supply ramp
.include circuits/iselna.sp

.option num_threads=1 method=gear reltol=1e-4

* DUT AND PORTS
* The grid below resets vdd to exactly 1.35, 1.5 and 1.65 V, so the corner's own vdd is not used.
vsupply vcc 0 pwl(0 0 10u {vdd})
xdut rf_in rf_out vcc 0 iselna
rsource rf_in 0 50
rload rf_out 0 50

.control

* GRID
* The reference point (1.5 V, 27 C) is the fifth run.
let supply_grid = vector(9)
let temp_grid = vector(9)
let ic_grid = vector(9)
let vce1_grid = vector(9)
let point = 0

foreach supply 1.35 1.5 1.65
  foreach celsius -40 27 85
    alterparam vdd = $supply
    reset
    option temp = $celsius

    * Saves are repeated after every reset, which can drop vectors from the save list.
    * Extraction renumbers the HBTs, so Q1's collector current is I(Le) - I(Lb), from the
    * inductors of the undrawn blocks.
    save time v(xdut.xcore.mid) v(xdut.e) i(l.xdut.xinductors.le) i(l.xdut.xinductors.lb)

    * The core settles within 0.1% by 11 us at the cold corners, since the thermal time
    * constant of the HBTs is a few ns and the reference settles during the ramp.
    tran 50n 12u 0 100n

    let last = length(time) - 1
    let ic = i(l.xdut.xinductors.le) - i(l.xdut.xinductors.lb)
    let vce1 = v(xdut.xcore.mid) - v(xdut.e)
    let ic_last = ic[last]
    let vce1_last = vce1[last]
    set ic_settled = "$&ic_last"
    set vce1_settled = "$&vce1_last"

    setplot const
    let supply_grid[point] = $supply
    let temp_grid[point] = $celsius
    let ic_grid[point] = $ic_settled
    let vce1_grid[point] = $vce1_settled
    let point = point + 1
  end
end

* FIGURES
let ic_over_t = ic_grid / (temp_grid + 273.15)
let deviation = abs(ic_over_t / ic_over_t[4] - 1) * 100
let ict_dev_pct = vecmax(deviation)
let vce1_min_v = vecmin(vce1_grid)

echo
echo "  vdd V   temp C   Ic mA    Ic/T uA/K   dev %    Vce1 V"
let point = 0
while point < 9
  let row_supply = supply_grid[point]
  let row_temp = temp_grid[point]
  let row_ic = ic_grid[point] * 1e3
  let row_ict = ic_over_t[point] * 1e6
  let row_dev = deviation[point]
  let row_vce1 = vce1_grid[point]
  echo "  $&row_supply   $&row_temp   $&row_ic   $&row_ict   $&row_dev   $&row_vce1"
  let point = point + 1
end
echo

echo "ict_dev_pct = $&ict_dev_pct"
echo "vce1_min_v = $&vce1_min_v"
.endc

.end
