Iselna stability against inductance in the return of the cascode cell

.option num_threads=1

* AMPLIFIER
* The drawn strap and feed estimates, with their working, are in circuits/iselna.sp, and the return of the cascode
* cell (its cmims, divider and substrate) is swept in place of its estimate: the in-cell
* straps to the vss labels plus whatever joins them to the ground that Le returns to.
.include circuits/iselna.sp
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 {vdd}
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

.control

* SWEEP OF THE RETURN INDUCTANCE
* In ascending order, so lret_max_ph is the largest value below the first that breaks mu.
* 0.1 GHz steps from 0.1 to 200 GHz.
let lret_max_ph = -1
let broken = 0
echo "  Lret pH   mu_min   at GHz"
foreach picohenry 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100
  let henry = $picohenry * 1e-12 + 1e-15
  alter l.xdut.lreturn = henry
  sp lin 2000 0.1G 200G
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - delta*conj(S_1_1)) + mag(S_1_2*S_2_1))
  let mu_least = vecmin(mu)
  meas sp mu_freq min_at mu
  let mu_ghz = mu_freq / 1e9
  echo "  $picohenry   $&mu_least   $&mu_ghz"
  set mu_text = "$&mu_least"
  setplot const
  if $mu_text > 1
    if broken = 0
      let lret_max_ph = $picohenry
    end
  else
    let broken = 1
  end
end

echo "lret_max_ph = $&lret_max_ph"
.endc

.end
