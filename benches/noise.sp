iselna noise figure at 24 GHz
.include circuits/iselna.sp
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 {vdd}
vs src 0 dc 0 ac 1
rs src rf_in 50 noisy=0
rl rf_out 0 50 noisy=0
.option num_threads=1

* Source and load are noiseless, so inoise is the amplifier alone and
* F = 1 + inoise^2 / (4 k 290 K 50 ohm) whatever the corner temperature.
.control
noise v(rf_out) vs lin 1 24e9 24e9 1
write noise.raw
.endc
.end
