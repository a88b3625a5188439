Two noisy shunt resistors of unequal size behind a noiseless source resistor
vsource in 0 dc 0 ac 1
rsource in out 50 noisy=0
rsmall out 0 100
rlarge out 0 300
.control
option num_threads=1 sparse
noise v(out) vsource lin 1 24G 24G 1
write noise.raw
.endc
.end
