Unilateral VCCS stage with 50 ohm terminations, ports in order
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 50
gm out 0 in 0 0.1
rout out 0 50
* weak reverse path so that S12 is small but not zero
rfeedback out in 5k
.control
option num_threads=1
sp lin 1000 0.1G 100G
write unilateral.raw
.endc
.end
