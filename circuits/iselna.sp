* iselna
.include iselna_esd.sp
.include iselna_core.sp
.include iselna_inductors.sp

.subckt iselna rf_in rf_out vcc vss
xesd rf_in vcc vss iselna_esd
xcore rf_in rf_out bias b e c vcc core_vss load_vss iselna_core
xinductors bias b_port e_port vss c_lead vcc iselna_inductors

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
*   (1.44 ohm, 3.5 pH); pair branch and bar on Metal2 (0.85 ohm, 8.3 pH); trunk from the bar's
*   centre to the west port, 70 Via2 cuts (0.29 ohm), then 28.6 x 3 um on Metal3-4 for 9.9 um and
*   Metal3-5 for 18.7 um (t = 2.45 um; 0.17 + 0.21 ohm, 16.6 pH), and 25 TopVia1 cuts (0.16 ohm).
*   0.36 + 0.43 + 0.83 = 1.62 ohm and 0.9 + 4.2 + 16.6 = 21.7 pH.
* Q1 emitter, four emitters to the e label: own stack of 72 cuts of Via2-4 each and 20 TopVia1
*   with a TopMetal1 bar 6.6 x 2.16 um (1.09 ohm, 3.6 pH); pair branch and bar on TopMetal1
*   (0.17 ohm, 6.9 pH); trunk 6.9 x 3 um (0.05 ohm, 2.3 pH). 0.41 ohm and 6.7 pH.
* Q2 bases: a Metal1 plate under each base bar, 9.35 x 2 um fed from both ends (0.06 ohm,
*   0.4 pH), and five Metal1-Metal5 stacks 4.6 um tall up to the vcas plate, one in each gap and
*   one at each end (24 cuts a level in a gap, 16 at an end), 1.25 stacks a base (2.6 ohm,
*   1.0 pH). The middle stack stops at Metal4 and reaches both plates through 2 x 12 Via4 cuts
*   along a Metal4 bridge (0.06 ohm and 0.76 pH a side), which adds under 0.02 pH to the five in
*   parallel. 2.7 ohm and 1.4 pH a base, and the four equal feeds act as one of 0.67 ohm and
*   0.36 pH. With every base decoupled under its own plate there is no ladder to place. The
*   bases and the cmims' vcas plates are one net in the extraction, so the feeds have no node
*   of their own. They are left out: in the cell's return they would also carry the tank's
*   decoupling current, which returns through the cascode's plates in the macro, and took
*   1.2 dB of S21 at slow_hot there, while on the Q2 bases alone they cost 0.11 dB of S21 at
*   slow_hot and 0.02 dB of NF at tt (sp and noise benches, cells extracted alone).
* Return, cmim TopMetal1 plates to the two vss pins beside e: each plate is joined along its
*   outer and lower edges, and the two meet between the cmims, 2.8 pH across each plate (both
*   1.4 pH). From there two paths run in parallel. Down the middle, 15 TopVia1 cuts, a Metal5
*   column 14 x 3.9 um (its narrowest, between Q1's emitter stacks; 6.8 pH) under the e tree,
*   and Metal5 spreading 6.3 x 2.9 um each way to 2 x 21 TopVia1 cuts under the pins (1.2 pH):
*   8.0 pH, 0.76 ohm. Around the east end on TopMetal1, 10.3 x 6.1 um down the east side
*   (3.3 pH) and 17.2 x 5.3 um along the south edge to the east pin (7.4 pH): 10.7 pH, 0.10 ohm.
*   1.4 + (8.0 parallel 10.7) = 6.0 pH and 0.09 ohm. The column runs under e's trunk, whose
*   current is opposite, so the loop is lower than this partial figure. The west plate's
*   TopMetal1 stops at the b port and adds no path of its own.
* Join, the two vss pins to the amplifier's joined ground: the pins sit 4 um either side of e
*   on the cell's south edge, where Le connects. Not drawn yet: the straps belong to the macro,
*   taken here as a TopMetal1 strap 10 x 6.3 um from each pin to a point beside e on the macro's
*   south edge (3.1 pH, 0.03 ohm); both in parallel 1.6 pH and 0.02 ohm. The mirror and the
*   reference share the core's vss and so this return; the load's return (vss_load) and Le
*   meet at the joined node with no estimate of their own yet.
rbase b_port b_strap 1.62            ; Q1 base, b label to the four bases, and the macro's b wire
lbase b_strap b 22.7p
lemitter e e_strap 7.4p              ; Q1 emitter, four emitters to the e label, and the macro's e wire
remitter e_strap e_port 0.41
lreturn core_vss return_strap 6.0p     ; cmim plates to the vss pins
rreturn return_strap join 0.09
ljoin join join_strap 1.6p
rjoin join_strap vss 0.02

* MACRO WIRING
* The macro is extracted with wire resistance but no inductance, so the inductance of its longer
* RF and return wires is estimated here at its pins with the same bar formula (TopMetal1,
* t = 2 um). b and e reach the south edge in 4.5 x 4.6 um and 3 x 3 um (1.0 and 0.7 pH, added to
* lbase and lemitter above). c runs 40.8 x 2 um from the cascode to C1 and Lc's pin at the north
* edge (28 pH); it is placed in series with Lc, so C1 and xrc see the cascode's side of it.
* rf_out leaves within 10 um of C1 (about 5 pH, left out).
lcwire c c_lead 28p
* The load's return (C2, the shunt and the decoupling) runs from xr2's head and xcdec's plate
* down a 7 um TopMetal1 bus, 45 um to the south edge and 30 um along it to the vss_load pin
* (25.6 + 14.4 pH), and in the delivery cell along a 5 um TopMetal1 bar, 40 um to Le's ground
* pin, where the chip's ground joins (24 pH, 0.17 ohm). The macro's extraction holds the
* bus's resistance.
lload load_vss load_bar 40p
lloadbar load_bar load_strap 24p
rloadbar load_strap vss 0.17
.ends iselna
