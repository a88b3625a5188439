* iselna
.include iselna_match.sp
.include iselna_cascode.sp
.include iselna_degen.sp
.include iselna_load.sp
.include iselna_mirror.sp
.include iselna_ptat.sp

.subckt iselna rf_in rf_out vcc vss
xmatch rf_in bias b_port iselna_match
xcore b e c vcas vcc core_vss iselna_cascode
xdegen e_port vss iselna_degen
xload c rf_out vcc vss iselna_load
xmirror iref bias vcas vcc vss iselna_mirror
xptat iref vcc vss iselna_ptat

* CASCODE STRAP ESTIMATES
* The cascode's extraction is capacitance only, so the resistance and inductance of its
* drawn straps are estimated by hand and placed at its ports (working in the datasheet's
* strap estimates). The four Q2 base feeds, each under its own cmim plate, join the cell's
* return, since the bases and the cmims are one net in the extraction.
rbase b_port b_strap 1.37            ; Q1 base, b label to the four bases
lbase b_strap b 27p
lemitter e e_strap 6.7p              ; Q1 emitter, four emitters to the e label
remitter e_strap e_port 0.41
rfeed core_vss feed 0.67             ; four Q2 base feeds in parallel
lfeed feed return 0.36p
lreturn return return_strap 4.6p     ; cmim plates to the vss labels
rreturn return_strap vss 0.04
.ends iselna
