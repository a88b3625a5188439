iselna noise figure with the cascode's strap estimates
.include benches/wiring.inc
vs src 0 dc 0 ac 1
rs src rf_in 50 noisy=0
rl rf_out 0 50 noisy=0
.option num_threads=1
.control
noise v(rf_out) vs lin 1 24e9 24e9 1
write noise.raw
.endc
.end
