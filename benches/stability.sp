Iselna stability against the common ground inductance, with the rest of the chip's allowance in place
.include circuits/iselna.sp
.include benches/chip.inc
.option num_threads=1

.control
* WIRING BEYOND THE ESTIMATES
let rbase = @r.xdut.rbase[resistance] + 5
let le = @l.xdut.xinductors.le[inductance] + 20e-12
alter r.xdut.rbase = $&rbase
alter l.xdut.xinductors.le = $&le

* SWEEP OF THE COMMON GROUND
* In ascending order, so lcommon_max_ph is the largest value below the first that takes mu to
* 1 or below. The sweep stops one point past 200 GHz so the band is covered, and mu is judged
* up to 200 GHz as in the environment bench.
let passed = 0
let broken = 0
* The table also goes to stability.txt, which make stability keeps for each corner.
echo "lcommon pH   mu_min   at GHz"
echo "lcommon pH   mu_min   at GHz" > stability.txt
foreach picohenry 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  let henry = $picohenry * 1e-12
  alter lcommon = henry
  sp dec 200 0.1G 202G
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
  let mu_band = real(mu) + 1e6 * (real(frequency) gt 200e9)
  let mu_least = vecmin(mu_band)
  let mu_ghz = vecmax(real(frequency) * (mu_band eq mu_least)) / 1e9
  set mu_text = "$&mu_least"
  set ghz_text = "$&mu_ghz"
  setplot const
  destroy all
  echo "$picohenry   $mu_text   $ghz_text"
  echo "$picohenry   $mu_text   $ghz_text" >> stability.txt
  let last = $picohenry
  if broken = 0
    if $mu_text > 1
      let passed = 1
      let lcommon_max_ph = $picohenry
    else
      let broken = 1
      let lcommon_break_ph = $picohenry
    end
  end
end

* FIGURES
* With no break in the list the last value is no limit, so it is printed under its own name.
if broken = 0
  echo "lcommon_holds_to_ph = $&last"
  echo "lcommon_holds_to_ph = $&last" >> stability.txt
else
  if passed = 1
    echo "lcommon_max_ph = $&lcommon_max_ph"
    echo "lcommon_max_ph = $&lcommon_max_ph" >> stability.txt
  end
  echo "lcommon_break_ph = $&lcommon_break_ph"
  echo "lcommon_break_ph = $&lcommon_break_ph" >> stability.txt
end
.endc

.end
