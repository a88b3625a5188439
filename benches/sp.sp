iselna s-parameters from 0.1 to 100 GHz
.include circuits/iselna.sp
xdut rf_in rf_out vcc 0 iselna
vcc vcc 0 {vdd}
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
.option num_threads=1
* Q1's collector current, for the yield record's sensitivity fit
.control
op
let ic_ma = 1000 * (i(l.xdut.xinductors.le) - i(l.xdut.xinductors.lb))
print ic_ma
sp lin 1000 0.1G 100G
write sp.raw
.endc
.end
