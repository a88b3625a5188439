Iselna tolerance of each element of the chip's allowance, stepped alone with the rest at its nominal value
.include circuits/iselna.sp
.include benches/chip.inc
crfout rf_out 0 0
.option num_threads=1

.control
* WIRING BEYOND THE ESTIMATES
* The base resistance is stepped as the part added to the circuit's own, nominally 5 ohm.
let rbase_circuit = @r.xdut.rbase[resistance]
let base_nominal = 5
let rbase = rbase_circuit + base_nominal
let le = @l.xdut.xinductors.le[inductance] + 20e-12
alter r.xdut.rbase = $&rbase
alter l.xdut.xinductors.le = $&le

* NOMINAL ALLOWANCE
let ground_nominal = @lcommon[inductance]
let feed_nominal = @lsupply[inductance]
let pad_nominal = @cpad[capacitance]
let c_nominal = @cc[capacitance]
let rf_out_nominal = @crfout[capacitance]

* STEPS
* Ascending from the nominal value, in pH, nH, fF, fF, fF and ohm, finer where the rows break.
* iselna.tolerance reads the lists and nominal values back from tolerance_plan.txt and each
* step from its two raw files.
set ground = ( 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 55 60 65 70 75 80 85 90 95 100 )
set feed = ( 1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6 6.5 7 7.5 8 8.5 9 9.5 10 10.5 11 11.5 12 12.5 13 13.5 14 14.5 15 15.5 16 16.5 17 17.5 18 18.5 19 19.5 20 )
set pad = ( 40 42 44 46 48 50 52 54 56 58 60 62 64 66 68 70 72 74 76 78 80 82 84 86 88 90 92 94 96 98 100 102 104 106 108 110 112 114 116 118 120 130 140 150 160 170 180 190 200 210 220 230 240 250 260 270 280 290 300 310 320 330 340 350 360 370 380 390 400 )
set c = ( 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 )
set rf_out = ( 0 5 10 15 20 25 30 35 40 45 50 55 60 62 64 66 68 70 72 74 76 78 80 82 84 86 88 90 92 94 96 98 100 102 104 106 108 110 112 114 116 118 120 122 124 126 128 130 132 134 136 138 140 142 144 146 148 150 152 154 156 158 160 165 170 175 180 185 190 195 200 )
set base = ( 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 )
let ground_ph = ground_nominal * 1e12
let feed_nh = feed_nominal * 1e9
let pad_ff = pad_nominal * 1e15
let c_ff = c_nominal * 1e15
let rf_out_ff = rf_out_nominal * 1e15
echo ground nominal $&ground_ph steps $ground > tolerance_plan.txt
echo feed nominal $&feed_nh steps $feed >> tolerance_plan.txt
echo pad nominal $&pad_ff steps $pad >> tolerance_plan.txt
echo c nominal $&c_ff steps $c >> tolerance_plan.txt
echo rf_out nominal $&rf_out_ff steps $rf_out >> tolerance_plan.txt
echo base nominal $&base_nominal steps $base >> tolerance_plan.txt

* Each step writes only what the post reads and then destroys its plots, since several hundred
* full S-parameter plots would hold gigabytes. The stop lies one point past 200 GHz, so the band
* is covered.

* COMMON GROUND
foreach value $ground
  let henry = $value * 1e-12
  alter lcommon = henry
  sp dec 200 0.1G 202G
  write tolerance_ground_{$value}_sp.raw S_1_1 S_1_2 S_2_1 S_2_2
  noise v(rf_out) vp1 lin 1 24e9 24e9
  write tolerance_ground_{$value}_noise.raw inoise_spectrum onoise_spectrum
  setplot const
  destroy all
end
alter lcommon = ground_nominal

* VCC FEED
foreach value $feed
  let henry = $value * 1e-9
  alter lsupply = henry
  sp dec 200 0.1G 202G
  write tolerance_feed_{$value}_sp.raw S_1_1 S_1_2 S_2_1 S_2_2
  noise v(rf_out) vp1 lin 1 24e9 24e9
  write tolerance_feed_{$value}_noise.raw inoise_spectrum onoise_spectrum
  setplot const
  destroy all
end
alter lsupply = feed_nominal

* PAD AT RF_IN
foreach value $pad
  let farad = $value * 1e-15
  alter cpad = farad
  sp dec 200 0.1G 202G
  write tolerance_pad_{$value}_sp.raw S_1_1 S_1_2 S_2_1 S_2_2
  noise v(rf_out) vp1 lin 1 24e9 24e9
  write tolerance_pad_{$value}_noise.raw inoise_spectrum onoise_spectrum
  setplot const
  destroy all
end
alter cpad = pad_nominal

* CAPACITANCE AT C
foreach value $c
  let farad = $value * 1e-15
  alter cc = farad
  sp dec 200 0.1G 202G
  write tolerance_c_{$value}_sp.raw S_1_1 S_1_2 S_2_1 S_2_2
  noise v(rf_out) vp1 lin 1 24e9 24e9
  write tolerance_c_{$value}_noise.raw inoise_spectrum onoise_spectrum
  setplot const
  destroy all
end
alter cc = c_nominal

* CAPACITANCE AT RF_OUT
foreach value $rf_out
  let farad = $value * 1e-15
  alter crfout = farad
  sp dec 200 0.1G 202G
  write tolerance_rf_out_{$value}_sp.raw S_1_1 S_1_2 S_2_1 S_2_2
  noise v(rf_out) vp1 lin 1 24e9 24e9
  write tolerance_rf_out_{$value}_noise.raw inoise_spectrum onoise_spectrum
  setplot const
  destroy all
end
alter crfout = rf_out_nominal

* RESISTANCE AT Q1'S BASE
foreach value $base
  let ohm = rbase_circuit + $value
  alter r.xdut.rbase = ohm
  sp dec 200 0.1G 202G
  write tolerance_base_{$value}_sp.raw S_1_1 S_1_2 S_2_1 S_2_2
  noise v(rf_out) vp1 lin 1 24e9 24e9
  write tolerance_base_{$value}_noise.raw inoise_spectrum onoise_spectrum
  setplot const
  destroy all
end
alter r.xdut.rbase = rbase
.endc

.end
