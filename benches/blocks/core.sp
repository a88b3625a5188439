iselna rf path on an ideal bias current
.include benches/blocks/amplifier.inc
isrc vcc iref 300u
vcc vcc 0 {vdd}
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
.option num_threads=1
.control
op
* Q2's collector current is the load inductor's, since extraction renumbers the HBTs
let icore = i(l.xinductors.lc)
let vce1 = v(xcore.mid) - v(e)
let isup = -i(vcc)
print icore vce1 isup v(b) v(vcas) v(iref)
sp lin 119 1G 60G
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let s22db = db(S_2_2)
let s12db = db(S_1_2)
let dlt = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - dlt*conj(S_1_1)) + mag(S_1_2*S_2_1))
meas sp s21 find s21db at=24e9
meas sp s11 find s11db at=24e9
meas sp s11lo find s11db at=23e9
meas sp s11hi find s11db at=25e9
meas sp s22 find s22db at=24e9
meas sp s12 find s12db at=24e9
meas sp mumin min mu
meas sp mufreq min_at mu
let s21pk = vecmax(s21db)
print s21pk
.endc
.end
