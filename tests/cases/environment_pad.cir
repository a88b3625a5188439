6 dB 50 ohm pi attenuator on the environment bench's sweeps
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
rshunt1 in 0 150.48
rseries in out 37.35
rshunt2 out 0 150.48
.control
option num_threads=1
sp dec 200 0.1G 202G
write environment_sp.raw
sp dec 20 0.1G 202G
write sparse_sp.raw
sp dec 200 0.1G 101G
write short_sp.raw
noise v(out) vp1 lin 1 24e9 24e9 1
write environment_noise.raw
.endc
.end
