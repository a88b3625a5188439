* iselna
.include iselna_esd.sp
.include iselna_core.sp
.include iselna_inductors.sp

.subckt iselna rf_in rf_out vcc vss
xesd rf_in vcc vss iselna_esd
xcore rf_in rf_out bias b e c vcc core_vss vss iselna_core
xinductors bias b_port e_port vss c vcc iselna_inductors

* CASCODE STRAP ESTIMATES
* The cascode's extraction is capacitance only, so the resistance and inductance of its drawn
* straps are estimated by hand and placed at the core's pins, since no extraction gives them a
* node inside: sheet resistance times squares
* (Metal1 0.135, Metal2-5 0.103, TopMetal1 0.021 ohm/sq), 20 ohm a Via1-4 cut and 4 ohm a
* TopVia1 cut (the tech LEF's figures), and the partial self-inductance of a flat bar,
* L = 0.2 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) pH with l, w and t in um. A device's own
* path counts a quarter and a pair's path a half.
*
* Q1 base, b label to the four bases: own path 23 Via1 cuts and a Metal2 plate 6.6 x 1.19 um
*   (1.44 ohm, 3.5 pH); pair branch and bar on Metal2 (0.85 ohm, 8.3 pH); trunk to the west
*   port on Metal2-5 in parallel, 37 x 3 um, and 18 TopVia1 cuts (0.58 ohm, 22.1 pH).
*   0.36 + 0.43 + 0.58 = 1.37 ohm and 0.9 + 4.2 + 22.1 = 27 pH.
* Q1 emitter, four emitters to the e label: own stack of 72 cuts of Via2-4 each and 20 TopVia1
*   with a TopMetal1 bar 6.6 x 2.16 um (1.09 ohm, 3.6 pH); pair branch and bar on TopMetal1
*   (0.17 ohm, 6.9 pH); trunk 6.9 x 3 um (0.05 ohm, 2.3 pH). 0.41 ohm and 6.7 pH.
* Q2 bases: a Metal1 plate under each base bar, 9.35 x 2 um fed from both ends (0.06 ohm,
*   0.4 pH), and five Metal1-Metal5 stacks 4.6 um tall up to the vcas plate, one in each gap and
*   one at each end (24 cuts a level in a gap, 16 at an end), 1.25 stacks a base (2.6 ohm,
*   1.0 pH). 2.7 ohm and 1.4 pH a base, and the four equal feeds act as one of 0.67 ohm and
*   0.36 pH. With every base decoupled under its own plate there is no ladder to place, and
*   the bases and cmims are one net in the extraction, so the feeds join the cell's return.
* Return, cmim TopMetal1 plates to the two vss labels: each side 2.8 pH across the plate and a
*   TopMetal1 strap 15.2 x 4.65 um (6.4 pH, 0.07 ohm); both sides in parallel 4.6 pH, 0.04 ohm.
* Join, the two vss labels to the amplifier's joined ground: the labels sit 30 um either side of
*   e, so each side needs a TopMetal1 strap about 30.2 x 4.65 um to reach the join (16.6 pH,
*   6.5 squares, 0.14 ohm); both sides in parallel 8.3 pH and 0.07 ohm. Not drawn yet: the
*   straps belong to the macro, which gives each return its own pin. The mirror and the
*   reference share the core's vss and so this return; the load's return (vss_load) and Le
*   meet at the joined node with no estimate of their own yet.
rbase b_port b_strap 1.37            ; Q1 base, b label to the four bases
lbase b_strap b 27p
lemitter e e_strap 6.7p              ; Q1 emitter, four emitters to the e label
remitter e_strap e_port 0.41
rfeed core_vss feed 0.67             ; four Q2 base feeds in parallel
lfeed feed return 0.36p
lreturn return return_strap 4.6p     ; cmim plates to the vss labels
rreturn return_strap join 0.04
ljoin join join_strap 8.3p
rjoin join_strap vss 0.07
.ends iselna
