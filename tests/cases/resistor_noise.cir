Noisy 50 ohm resistor behind a noiseless 50 ohm source resistor
vsource in 0 dc 0 ac 1
rsource in out 50 noisy=0
rload out 0 50
.control
option num_threads=1 sparse
noise v(out) vsource lin 3 23G 25G 1
write noise.raw noise1.all noise2.all
.endc
.end
