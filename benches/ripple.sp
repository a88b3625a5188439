iselna supply ripple to rf_out, and 24 GHz gain against supply
.include circuits/iselna.sp
.param supply_step = 10m

* RIPPLE
* 1 V of AC on vcc with the input terminated, so the output is the ratio to the ripple.
xripple in_ripple out_ripple vcc_ripple 0 iselna
vcc_ripple vcc_ripple 0 dc {vdd} ac 1
rs_ripple in_ripple 0 50
rl_ripple out_ripple 0 50

* GAIN AT VDD AND VDD +- 10 MV
* Three copies, each with its own operating point, driven from 50 ohm at 24 GHz. The slope
* holds only for ripple slow enough that vcas follows it. The vcas cmim holds vcas back while
* c follows vcc, so Q2's Vcb carries 0.02 of the ripple at 1 MHz, 0.05 at 10 MHz, 0.41 at
* 100 MHz and 0.95 at 1 GHz (ripple copy probed, slow_cold, extracted). ripple_tone.sp
* measures the modulation at 100 MHz and 1 GHz, 2.07 dB/V at 100 MHz against 1.01 dB/V here
* (tt, extracted).
xlow in_low out_low vcc_low 0 iselna
vcc_low vcc_low 0 dc {vdd - supply_step}
vs_low src_low 0 dc 0 ac 1
rs_low src_low in_low 50
rl_low out_low 0 50

xmid in_mid out_mid vcc_mid 0 iselna
vcc_mid vcc_mid 0 dc {vdd}
vs_mid src_mid 0 dc 0 ac 1
rs_mid src_mid in_mid 50
rl_mid out_mid 0 50

xhigh in_high out_high vcc_high 0 iselna
vcc_high vcc_high 0 dc {vdd + supply_step}
vs_high src_high 0 dc 0 ac 1
rs_high src_high in_high 50
rl_high out_high 0 50

.option num_threads=1

* Q1's current from the inductors of the undrawn blocks, since extraction renumbers the HBTs.
* The raw files hold plain names, read by python3 -m iselna.ripple.
.control
op
let icore_low = i(l.xlow.xinductors.le) - i(l.xlow.xinductors.lb)
let icore_mid = i(l.xmid.xinductors.le) - i(l.xmid.xinductors.lb)
let icore_high = i(l.xhigh.xinductors.le) - i(l.xhigh.xinductors.lb)
let supply_low = v(vcc_low)
let supply_mid = v(vcc_mid)
let supply_high = v(vcc_high)
settype notype icore_low icore_mid icore_high supply_low supply_mid supply_high
write ripple_op.raw icore_low icore_mid icore_high supply_low supply_mid supply_high

ac dec 1 1meg 1g
write ripple_ac.raw v(out_ripple) v(vcc_ripple)

ac lin 1 24g 24g
write ripple_gain.raw v(out_low) v(src_low) v(out_mid) v(src_mid) v(out_high) v(src_high)
.endc
.end
