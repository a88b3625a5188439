Iselna bias mirror on an ideal PTAT current, loaded by the RF path

.option num_threads=1

* IDEAL REFERENCE
* 300 uA at 27 C and proportional to absolute temperature, in place of iselna_ptat.
bref vcc iref i=300u*(temper+273.15)/300.15

* MIRROR AND RF PATH
.include benches/blocks/amplifier.inc
rsource rf_in 0 50
rload rf_out 0 50
vsupply vcc 0 {vdd}

.control

* CORNER
* Q1's collector current is I(Le) - I(Lb), since extraction renumbers the HBTs.
op
let icore = i(l.xinductors.le) - i(l.xinductors.lb)
let iin = @bref[i]
let icore_ma = icore * 1e3
let mirror_ratio = icore / iin
let vce1_v = v(xcore.mid) - v(e)
echo "icore_ma = $&icore_ma"
echo "mirror_ratio = $&mirror_ratio"
echo "vce1_v = $&vce1_v"

* SUPPLY AND TEMPERATURE GRID
* Core Ic/T against its own value at 1.5 V and 27 C, with the reference ideal, so this is the
* mirror's own share of the Ic/T error at the corner's process.
setplot const
let ict_grid = vector(9)
let point = 0
foreach celsius -40 27 85
  option temp = $celsius
  foreach supply 1.35 1.5 1.65
    alter vsupply dc = $supply
    op
    let ict = (i(l.xinductors.le) - i(l.xinductors.lb)) / ($celsius + 273.15)
    set ict_value = "$&ict"
    setplot const
    let ict_grid[point] = $ict_value
    let point = point + 1
  end
end
let mirror_ict_dev_pct = vecmax(abs(ict_grid / ict_grid[4] - 1)) * 100
echo "mirror_ict_dev_pct = $&mirror_ict_dev_pct"
.endc

.end
