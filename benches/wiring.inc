* AMPLIFIER WITH STRAP ESTIMATES
* Wired as circuits/iselna.sp, with the cascode's strap resistance and inductance added at its
* ports. Extraction is capacitance only, so these are hand estimates from the drawn geometry:
* sheet resistance times squares (Metal1 0.135, Metal2-5 0.103, TopMetal1 0.021 ohm/sq), via
* cuts at the tech LEF's 20 ohm (Via1-4) and 4 ohm (TopVia1), and the partial self-inductance
* of a flat bar, L = 0.2 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) pH with l, w, t in um.
* Four devices' private paths count a quarter and the two pair paths a half.
*
* Q1 base, b label to the four bases
*   private: 23 Via1 cuts 0.87 ohm, Metal2 plate 6.6 x 1.19 um 0.57 ohm, 3.5 pH
*   pair: branch 1.8 x 2 um and bar 13.2 x 1.8 um on Metal2, 0.85 ohm, 8.3 pH
*   trunk: Metal2-5 in parallel, 37 x 3 um, 0.31 ohm, 21.9 pH; 18 TopVia1 cuts at the
*   port 0.22 ohm; drop from the tree 0.05 ohm, 0.2 pH
*   total 0.36 + 0.43 + 0.58 = 1.37 ohm, 0.9 + 4.2 + 22.1 = 27 pH
* Q1 emitter, four emitters to the e label
*   private: 72 cuts of Via2-4 each and 20 TopVia1, 1.03 ohm; stack 6 um tall 1.2 pH;
*   TopMetal1 pair bar 6.6 x 2.16 um 0.06 ohm, 2.4 pH
*   pair: branch 1.8 x 2 um and bar 13.2 x 1.8 um on TopMetal1, 0.17 ohm, 6.9 pH
*   trunk: TopMetal1 6.9 x 3 um, 0.05 ohm, 2.3 pH
*   total 0.27 + 0.09 + 0.05 = 0.41 ohm, 0.9 + 3.5 + 2.3 = 6.7 pH
* Q2 base feeds, each base bar to the vcas plate of its cmim
*   a Metal1 plate under each bar (9.35 x 2 um, fed from both ends: L/12, R/12) and five
*   Metal1-Metal5 stacks 4.6 um tall, one in each gap and one at each end: 24 cuts a level
*   in the gaps, 16 at the ends
*   each base: 0.06 ohm and 0.4 pH in its plate, 1.25 stacks' worth of 3.3 ohm and 1.3 pH
*   (the five stacks serve four bases): 2.7 ohm, 1.4 pH
*   the four equal feeds act as one common feed of 0.67 ohm, 0.36 pH
* Return, cmim TopMetal1 plates to the two vss labels at the south edge
*   each side: the plate from over the bases to its corner, about 14 um across a 24 um
*   sheet, 2.8 pH; the strap, TopMetal1 15.2 x 4.65 um, 6.4 pH, 0.07 ohm
*   both sides in parallel: 4.6 pH, 0.04 ohm
* Every base has the same short feed under its own plate, so there is no ladder to place: the
* feeds go in as one common inductance in series with the cell's return, which is all a deck
* can reach on the extracted netlist (the bases and the cmims are one net there).
.param rbase=1.37 lbase=27p        ; Q1 base strap
.param lemitter=6.7p remitter=0.41 ; Q1 emitter strap
.param rfeed=0.67 lfeed=0.36p      ; four Q2 base feeds, in parallel
.param lreturn=4.6p rreturn=0.04   ; cmim plates to the vss labels
.include ../circuits/iselna.sp
xmatch rf_in bias base_port iselna_match
rbase base_port base_strap {rbase}
lbase base_strap b {lbase}
xcore b e c vcas vcc core_ground iselna_cascode
rfeed core_ground feed {rfeed}
lfeed feed return {lfeed}
lreturn return return_strap {lreturn}
rreturn return_strap 0 {rreturn}
lemitter e emitter_strap {lemitter}
remitter emitter_strap emitter_port {remitter}
xdegen emitter_port 0 iselna_degen
xload c rf_out vcc 0 iselna_load
xmirror iref bias vcas vcc 0 iselna_mirror
xptat iref vcc 0 iselna_ptat
vcc vcc 0 {vdd}
