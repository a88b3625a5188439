resistive two-port, noise at nine source impedances from 18 to 30 GHz
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
ls s1 s2 1e-15
cs s2 in 1
r1 in 0 100
r2 in out 50
rl out 0 50 noisy=0
* resistors at 290 K, so F is the inverse of the available gain
.option temp=16.85
.control
option num_threads=1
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
    noise v(out) vs lin 3 18G 30G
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
