iselna s-parameters with the cascode's strap estimates
.include benches/wiring.inc
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
.option num_threads=1
.control
sp lin 237 1G 60G
write sp.raw
.endc
.end
