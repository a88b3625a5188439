6 dB 50 ohm pi attenuator, s-parameters 0.1 to 100 GHz
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
rshunt1 in 0 150.48
rseries in out 37.35
rshunt2 out 0 150.48
.control
option num_threads=1
sp lin 1000 0.1G 100G
write pad.raw
set filetype=ascii
write pad_ascii.raw
.endc
.end
