* AMPLIFIER WITH STRAP ESTIMATES
* Wired as circuits/iselna.sp, with the cascode's strap resistance and inductance added at its
* ports. Extraction is capacitance only, so these are hand estimates from the drawn geometry
* (sheet resistance times squares, via cuts, and the partial self-inductance of flat bars).
.param rbase=0.52 lbase=4.4p      ; Q1 base strap, b label to the four bases
.param lemitter=4.3p remitter=0.21 ; Q1 emitter strap, four emitters to the e label
.param lreturn=2.8p               ; vcas cmim bottom plate to the vss label
.include ../circuits/iselna.sp
xmatch rf_in bias base_port iselna_match
rbase base_port base_strap {rbase}
lbase base_strap b {lbase}
xcore b e c vcas vcc return iselna_cascode
lreturn return 0 {lreturn}
lemitter e emitter_strap {lemitter}
remitter emitter_strap emitter_port {remitter}
xdegen emitter_port 0 iselna_degen
xload c rf_out vcc 0 iselna_load
xmirror iref bias vcas vcc 0 iselna_mirror
xptat iref vcc 0 iselna_ptat
vcc vcc 0 {vdd}
