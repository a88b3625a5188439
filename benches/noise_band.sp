iselna noise parameters from 18 to 30 GHz
.include circuits/iselna.sp
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 {vdd}
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
ls s1 s2 1e-15
cs s2 rf_in 1
* DC path for rf_in, which the series capacitors otherwise leave floating: at slow_cold the
* operating point failed on a singular matrix without it. Noiseless and 1 Gohm, it is not
* seen at 24 GHz.
rdc rf_in 0 1g noisy=0
rl rf_out 0 50 noisy=0
.option num_threads=1

* Nine source impedances around the noise optimum: 25, 50 and 100 ohm, each with no
* reactance, +23 ohm (150 pH) and -25 ohm (265 fF) at 24 GHz. Each sweep is appended to
* noise_band.raw with its source beside it, and the post fits the four noise parameters at
* every frequency.
.control
set appendwrite
foreach ohm 25 50 100
  foreach reactance 0 1 2
    let henry = 1e-15
    let farad = 1
    if $reactance = 1
      let henry = 150e-12
    end
    if $reactance = 2
      let farad = 265e-15
    end
    alter rs r = $ohm
    alter ls = henry
    alter cs = farad
    noise v(rf_out) vs lin 25 18G 30G
    setplot previous
    let source_r = $ohm
    let source_l = const.henry
    let source_c = const.farad
    write noise_band.raw inoise_spectrum source_r source_l source_c
    destroy all
  end
end
.endc
.end
