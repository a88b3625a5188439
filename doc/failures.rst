Design failures
===============

Each note gives what failed, its cause and the fix. The notes up to the raw
reader were met in schematic simulation at tt unless a corner is named. The
later ones were met while drawing the core (DRC and LVS in the cells' own
configurations) and on the extracted netlists of the drawn cells. The notes
under "Revision B" were met while redrawing the three cells and retuning the
passives for the project's own rows.

Reference never started at slow_cold
   The first start-up was an sg13_hv NMOS follower into the base node of the
   PTAT pair. It could not lift that node above vcc less its threshold (about
   0.67 V), which is below Vbe at -40 C, so the loop sat at 0.05 uA. The
   start-up now pulls the PMOS mirror gate down and lets go when a sense PMOS
   sees the loop current, so it no longer depends on a threshold against Vbe.

Start-up branch never released
   Where the first start-up did work, its follower kept conducting (1.7 uA at
   tt, 5.1 uA at fast_cold) and skewed the 1:8 ratio. Fixed by the same
   change.

Reference current 5 % high
   The first resistor gave 627 uA out. Delta-Vbe is 56 mV rather than
   VT ln 8 = 53.8 mV, partly because the unit device carries all nine base
   currents. The PTAT resistor went from 20.4 um to 21.3 um long (2.8 kohm).

Reference output too supply-sensitive
   With L = 2 um the mirror gave 2.3 % peak to peak of iref/T over the supply
   range. L = 3 um brings it to 1.8 %.

Core current 7 % low
   The core ran 5.57 mA on 600 uA. The 0.5 ohm series loss of Le drops 3 mV at
   6 mA, which the replica did not copy, and both base currents come out of
   iref. A 6.45 ohm rppd under the replica emitters copies the Le drop at ten
   times the resistance and trims the rest, and the core now runs 6.00 mA.

Replica base resistor short of ten RB
   One long rppd came out 1.2 % short of ten times RB, because the contact
   heads do not scale with length. It is now ten RB units in series.

Mirror output left open
   The first mirror named its replica node rep, so the iref port connected to
   nothing and the core ran on the bleed alone (40 uA). The node is now the
   port.

RF path tuned low
   The first values (Lb 500 pH, Lc 300 pH) put the S21 peak at 20.5 GHz and
   the best S11 at 19.3 GHz, with 14.2 dB at 24 GHz. Lb, Cin, Le, Lc, C1 and
   C2 were tuned for gain at 24 GHz under bounds on S11, S22, mu and noise
   figure, which gave Lb 330 pH, Cin 2.05 pF, Le 50 pH, Lc 280 pH, C1 172 fF
   and C2 156 fF.

Output series resistor ten times too large
   The few ohm in series with C2 was first drawn 4 um wide and came out near
   50 ohm, because each rppd contact head adds 35 ohm um / w. That starved the
   divider and cost about 1 dB of S21. At 40 um wide it is 5 ohm.

Raw reader refused noise files
   ngspice names some noise contributions with spaces ("_body 1/f noise") and
   gives each PSP device two contributions both named "_flicker". The reader
   now splits variable lines on tabs and numbers repeated names (name#2).

Bleed resistor drawn eight times too long
   The bent bleed rppd was first given the schematic's 384 um as its PCell
   length. With seven bends the PCell draws eight stripes of that length, about
   3 mm and 1.6 Mohm, and LVS refused it. The PCell's l is the length of one
   stripe, so the bleed is drawn with l = 46.97 um, which extracts as 384 um
   with its bends.

Replica pair too close
   The two replica HBTs at a 7.0 um pitch failed pSD.b by 10 nm. They sit at a
   7.4 um pitch.

Reference PMOS row without enough well taps
   The first PMOS row of the reference failed LU.a (no tap within 20 um) and
   NBL.a (tap too close to the well edge). There are now fourteen ntap1 at an
   18 um pitch, each 1.3 um inside the well edge.

Benches voided on the extracted netlist
   The bias, start-up and function benches probed HBT and PMOS currents by
   instance name, and RB's noise by its instance. Extraction renumbers
   parallel devices, so those probes no longer exist. Q1's collector current is
   now I(Le) - I(Lb) from the undrawn inductors, the reference output is
   derived from it, and the name probes moved to ``make diagnostics``, which
   runs on the schematic.

Tank tuned low once extracted
   The extracted cascode adds 12.7 fF at c and 15 fF at b. S21 fell to
   17.81 dB at tt and 14.88 dB at slow_hot, with the gain peak at 22.75 GHz at
   tt and 21.75 GHz at slow_hot, and S11 rose to -10.2 dB at slow_hot. Lc, C1,
   C2, Lb, Cin and Le were retuned on the extracted netlist at tt, slow_hot and
   fast_cold, for the most S21 at slow_hot with the tt peak at 24 to 25 GHz and
   S11 at or below -10 dB.

Model S21 half a decibel high
   The first fit of the hybrid-pi cascode to the extracted block's three-port
   Y had no capacitance from Q2's collector to Q1's base or emitter and no
   output conductance, and it weighted each entry by the geometric mean of the
   diagonal, so the small reverse entries counted for nothing. The fit looked
   good (0.4 % rms), yet S21 read 0.5 to 0.6 dB high and S22 2 to 2.6 dB above
   the transistors' at tt, because the 0.7 fF of wiring from c to b feeds the
   tank's swing back to the input.
   Putting the simulated Y entry by entry in place of the fitted one showed
   that this one entry alone carried the error. The model now has those two
   wiring capacitances and Q2's output conductance, each entry is weighted by
   its own size, and S21 is within 0.04 dB at every corner. An earlier fit
   that kept an emitter resistance beside gm also traded the two against each
   other from one current to the next, so the emitter resistance is folded
   into gm.

IM3 read low with steps chosen by the truncation error
   The two-tone bench first drew each tone as its own PWL, whose breakpoints
   fell a few femtoseconds apart, so ngspice dropped to first order at each
   one (about 415,000 points in 20 ns). With SIN sources and tighter
   tolerances, the steps followed the beat envelope and put their error on the
   IM3 bins: at -36 dBm, IM3 read 1.6 dB low at reltol 1e-5 and 3.3 to 4.2 dB
   low at 1e-6, while the empty bins stayed 40 to 50 dB under it and showed
   nothing. A flat PWL now forces a fixed 1 ps grid, and 1 ps, 2 ps and
   reltol 1e-7 agree within 0.15 dB (scratch decks, tt, extracted).

P1dB run stopped in Q2
   With trapezoidal integration the tt compression run stopped on a time step
   too small in Q2, at -15 dBm in one level schedule and at -9 dBm in another.
   The bench integrates with gear, which runs every level up to -11 dBm at tt
   and slow_cold and reads P1dB about 0.16 dB higher.

Ripple transient stopped where two time grids met
   The first ripple_tone run stopped on a time step too small where the 50 ps
   grid of the ripple and the 2 ps grid of the tone came within a fraction of
   a picosecond. The tone grid is shifted by 1 ps.


Revision B
----------

Output match narrow over the corners
   With the lightly loaded tank of the first core, S22 from 23 to 25 GHz was
   -3.3 dB at fast_cold and -10.9 dB at slow_hot, because the resonance moves
   by about 2 GHz over the corners (25.3 GHz at fast_cold, 23.0 GHz at
   slow_hot). For -10 dB over 23 to 25 GHz at every corner the loaded Q of the
   tank must stay near 4. A 386 ohm rppd across Lc damps it, and Lc, C1, C2
   and the two loss resistors were retuned with Lb, Cin and Le for S22 and S11
   from 22 to 26 GHz at every corner. The damping costs about 2.5 dB of S21.

No-fill hid the devices from LVS
   Activ no-fill (1/23) over the cascode array made LVS find no npn13G2 and no
   rppd, because the kit's Magic technology reads the blockage as an
   obstruction painted over the device layers. The Activ blockage leaves out
   the PCells, where the fill rules keep filler away anyway.

No-fill hid the coupling capacitance from extraction
   With the metal no-fill drawn in the cascode cell, signoff's extraction gave
   c 6.0 fF against 24.6 fF without it, and b to e 0.6 fF against 9.3 fF,
   because Magic reads datatype 23 as an obstruction in the gaps between the
   wires. Every RF row would have been judged on optimistic parasitics. The
   no-fill is drawn as a cell of its own, iselna_cascode_nofill, in the same
   coordinates, and the signed-off cell holds none (signoff/pending).

Core current 5 % low with the strap estimates
   Once the cascode's strap estimates went into the top level, the emitter
   strap's 0.41 ohm and Le's larger loss lowered Q1 from 5.99 to 5.69 mA at
   tt. The replica's emitter resistor now copies both drops (22.2 ohm), and Q1
   runs 5.97 mA at tt.

Model S21 off by a third of a decibel
   With the strap, feed and return estimates in the transistors' top level,
   the model read S21 0.34 dB low and S11 2 dB low at fast_cold. The 0.71 ohm
   and 5 pH under the cascode's ground carry its substrate, divider and cmim
   currents. The model now refers the fitted cascode to its own ground node
   and returns that node through the same estimates, and the error is 0.05 dB.

Planted cmim fault no longer broke mu
   With the output tank damped for S22, the planted fault that ties both
   vcas cmims to vcc left mu at 1.14 to 1.17 at every corner, so the mu row
   no longer caught it (``signoff run --only faults``). The fault takes S21 to
   4.8 to 8.6 dB, so it now aims at the s21 row. The design was not changed to
   catch it.

Return inductance limit below its aim
   ``make stability`` keeps mu above 1 from 0.1 to 200 GHz with at most
   15 pH of return at fast_cold, against an aim of 50 pH. Three attempts were
   recorded, each at fast_cold on the extracted cascode with the feed
   estimates in:

   - the first cut of the redrawn cell, with the light output load: 20 pH;
   - the cmims halved to 1.03 pF: 15 pH, with mu at 20 pH 0.973 against
     0.959;
   - a 2 pF cmim with 3, 10 or 30 ohm in series across the divider's lower
     leg: 10, 15 and 15 pH.

   With the coupling of b and c to the cell's ground set to zero in a copy of
   the extracted netlist, mu at 20 pH rose only from 0.959 to 0.970, and the
   failing frequency moved from 55 to 73 GHz. The limit is set by the HBTs'
   own substrate coupling, which returns through the same inductance as Q2's
   decoupling, so the cell's ground must be tied to the ground that Le
   returns to within 15 pH. The aim stays missed.

   That reading of the cause was wrong. The review of revision B split the
   ground and found the Q2 base decoupling's return through the inductance
   dominant: the cmims alone through 20 pH gave mu 0.996, while the
   substrate alone held at least 1.01 up to 60 pH. The estimate also left
   out the join from the two vss labels to Le's ground, which revision C
   adds (8.3 pH and 0.07 ohm). The cell's own return is redrawn with the
   hard macro.

Layout constants shadowed across cells
   The mirror's ROW and the reference's NORTH took names that the cascode
   section already used, and the later definition won at run time. The mirror
   clash broke ``make layout`` in a fault's build copy. The reference's NORTH
   ran the cascode's c trunk up to y = 55.4 um, which DRC and LVS passed but
   which more than doubled the cell's area (5440 against 3225 um2). Each
   section's names are now its own.

Two layout scripts at once
   Two ``make layout`` runs started together in one tree failed in the kit's
   PCell library, which writes and removes /tmp/via_stack_code_pre.py when it
   loads. Layout runs are kept one at a time.

Reference tie strips too close
   The west and north tie strips around the reference's npn array left
   0.24 um of pSD gap against the 0.31 um of pSD.b. The west strip is shorter
   and the two meet on Metal1 only.

ne shorted to st
   A full-width via stack on the PTAT resistor's top contact put Metal2 over
   the st wire that rises past it. The stack now ends 0.3 um short of it.

Wire resistance in series with the PTAT resistor
   The rc extraction showed 13 ohm of contacts and vias in series with the
   2.8 kohm PTAT resistor, 0.4 % of the reference current, from 2 x 2 via
   stacks. Full via arrays at the resistor top and on the outer emitters
   bring it to 9 ohm and the error to 0.25 %.

Mirror tie ring against the replica
   The replica's tie ring sat 0.22 um from its pSD, under pSD.b. Closing the
   gap with a pSD box made Magic lose the npn13G2 (iref shorted to vss), so
   the ring is spaced 0.34 um from the PCell's outline instead.

Bent bleed length at fifteen bends
   At b = 15 each bend extracts about 1.18 um, against 0.73 um at b = 7, so
   l = 23.32 um extracted as 390.8 um. The bleed is drawn with l = 22.89 um,
   which extracts as 384 um.

Replica emitter strap in series with xre
   A Metal2 plate only as wide as xre's head put 3.65 ohm of wire in series
   with the 11.6 ohm xre in the rc extraction, and Q1 read 6.10 mA at tt. The
   plate now covers xre's body too (2.54 ohm), and xre is tuned with it.

Mirror vias off the resistor heads
   Vias centred on a lengthened pad sat off an rppd head (V1.c1), and a
   0.3 x 0.46 um Metal2 pad was under the least area (M2.d). The cuts are
   centred on the heads and the pads lengthened away from them.

Kick envelope wrapped round
   A Hilbert envelope of the kick's ringing gave -38 dB/ns where the
   half-cycle peaks gave -176 dB/ns, because its FFT wraps the early ring onto
   the late tail. The post reads the peak of each half-cycle, and its tests
   catch the wrap.

vcas tail taken for a ring
   The kick's slow tail through the 300 ohm divider and the cmims does not
   oscillate, and it tripped the zero-crossing check. The post takes off a
   100 ps moving average first, so it judges ringing above about 10 GHz.

Revision C
----------

The chip's surroundings broke the amplifier's rows
   Revision B met every row on its own bench, but with the allowance of the
   environment bench (10 pH of ground shared by the amplifier and both ports,
   vcc through 1 nH, 40 fF at rf_in, +5 fF at c, +5 ohm at Q1's base and
   +20 pH at Le) mu fell below 1 near 60 GHz, S11 at 24 GHz rose to
   -8.7 dB, and the input reflected with gain near 1.4 GHz. The amplifier now
   carries its own ESD (iselna_esd), damped supply decoupling and a filter
   on iref, with the match and load retuned, and the environment rows hold
   at every corner (environment bench).

Input reflected with gain at 1.2 to 2.5 GHz with a 1 nH supply feed
   The fed vcc reaches the input through the reference's output leg, iref and
   RB, and through diodevdd's 21 fF, while the input is nearly lossless
   there. The environment bench gave mu -1.19 at 1.2 to 1.3 GHz at
   fast_cold. Either 2 pF on iref or about 30 pF of damped decoupling alone
   cleared it in scratch runs; both went in at the sizes that fit: a 1.95 pF
   cmim from iref to vss drawn in the reference, and 9.6 pF in series with
   10 ohm beside the 1.9 pF cmim that holds the tank's supply end. With the
   damping branch removed from a copy of the tree, the stability bench reads
   mu -1.21 at 2.4 GHz at fast_cold with no common ground at all.

Shared ground took mu below 1 near 60 GHz
   The output current through an inductance that the input loop shares
   feeds the input near 60 GHz. After the retune, ``make stability`` keeps
   mu above 1 up to 30 pH of common ground at fast_cold (35 pH breaks at
   39 GHz) and 55 pH at slow_hot, against the 20 pH aim. Runs on copies of
   the tree with one part removed each, stability bench at fast_cold, show
   what holds it:

   - without the ESD diodes: 5 pH (mu 0.970 at 57 GHz with 10 pH, R33's
     loop); the diodes' 6 to 8 ohm in series with their 54 fF is the loss
     far out of band at the input that the loop needed;
   - without the tank's damping resistor xrc: 10 pH (mu 0.989 at 38 GHz
     with 15 pH);
   - without the damping branch of the decoupling: below 1 at every value,
     from the low-frequency loop above.

   The limit therefore rests on the ESD block as drawn in iselna_esd; the
   datasheet's integration notes say so.

Gain budget at slow_hot missed
   The budget asks 14 dB of S21 at slow_hot on the sp bench and the stretch
   row 12 dB in the environment. Three attempts were recorded:

   - a joint Nelder-Mead search over the eight undrawn values (Cin, Lb, Le,
     Lc, the tank's damping, C1, C2 and the shunt) with S22 and S11 held
     under -10 dB at every corner: 13.84 dB on the sp bench and 11.54 dB in
     the environment at slow_hot;
   - the tank's damping resistor lengthened from 0.8 to 1.6 um: the
     environment's S21 rose from 11.24 to 12.36 dB at slow_hot and the sp
     bench's from 13.54 to 14.70 dB, but worst S22 on the sp bench rose from
     -10.91 to -8.26 dB, against the s22 row's -10 dB;
   - analysis: the tank's capacitance spreads by about 10 % (cmim) and 13 %
     (the HBTs' collector junction) over the corners, so its resonance moves
     by about 1 GHz either way and the damping must widen the band to hold
     S22. The lever left is a smaller Q2 collector, which is a redraw of the
     cascode and goes with the hard macro.

   The rows stay as they are: S21 13.84 dB at slow_hot on the sp bench
   (budget 14 dB, not gated) and the environment stretch row printed as
   missed at 11.54 dB.

Model without the ESD
   The model bench failed in CI once iselna_esd entered the top level, since
   its list of cells did not name the new block and ngspice found no
   subcircuit. The list now names it, and the model takes the ESD as a
   series RC at rf_in fitted from the block's own AC run.

Kick post on a trapezoid grid
   The kick bench's post resampled each trace onto the 2 fs minimum step and
   convolved 50,000 taps, about 70 s a corner. It now averages on the
   0.2 ps output grid with a cumulative sum, and a corner takes seconds.
   The decay is fitted on peaks of 1 to 50 nV, below ngspice's vntol, so
   the figure may move with the simulator's tolerances, which was not run;
   the row reads
   the decay of ringing above any sweep in the 50 ohm bench, not a stability
   margin, which stays with mu.

Hard macro
----------

Decoupling cancelled by its return
   In the first floorplan the tank's decoupling xcdec returned on the load's
   own net, vss_load, which ran 45 um down the macro and 30 um along its
   south edge, and in the delivery cell 40 um more to the chip's ground: about
   64 pH, which at 24 GHz cancels its 1.9 pF. S22 in the chip's surroundings
   rose to -3.6 dB. xcdec now returns to the cascode's ground plates, 9.1 um
   away, through a 28 um wide TopMetal1 sheet (about 1.3 pH), and S22 in the
   surroundings is back under -10 dB.

Wire resistance put Q2's bases 24 ohm from their cmims
   Extracted with wire resistance, the macro came out with mu 0.72 at 20 GHz
   at fast_cold. Magic places every npn13G2 terminal at its net's one node, so
   Q2's bases sat 24 ohm from their decoupling cmims on the vcas net, and the
   vss port landed 7.5 ohm from the cascode's plates. The macro is extracted
   with capacitance only, as the cascode always was, and the mirror's and the
   reference's wire resistance is judged in their own configurations
   (signoff/pending).

Q2 feed estimate in the shared return
   The cascode's Q2 base feeds (0.67 ohm, 0.36 pH) had been placed in series
   with the cell's return, since the bases and the cmims are one net in the
   extraction. Once xcdec returned through the same plates, that placement
   charged the tank's decoupling current with the feeds' resistance and took
   1.2 dB of S21 at slow_hot. The feeds are left out. On the Q2 bases alone
   they cost 0.11 dB of S21 at slow_hot and 0.02 dB of noise figure at tt.

rf_out at the end of a 226 um line
   The first floorplan took rf_out to the east edge along a 226 um TopMetal1
   line (35 fF and about 240 pH that the extraction does not see). rf_out now
   leaves on the north edge within 2 um of C1, between two vss pins.

Bias node loaded by Cin's bottom plate
   With Cin's Metal5 plate on the bias node, the node carried 54 fF, which
   raised the noise figure by about 0.2 dB on the cells extracted alone. Cin
   is flipped so its bottom plate is on rf_in, the 50 ohm side.

Macro too wide for the GatPoly no-fill
   A 425 um wide floorplan with the dampers side by side gave a shorter c
   wire, but the kit's DRC deck on the delivery cell failed GFil.i: a GatPoly
   no-fill may be at most 400 um across. The dampers are stacked again.

One damping cmim over the kit's largest MIM
   The 80 x 80 um damping cmim exceeds the kit's 5625 um2 a MIM device
   (MIM.g). It is two 80 x 40 um instances, xcdampa and xcdampb.

Match and tank moved by the macro's wiring
   On the macro's extraction with revision C's inductors, S22 reached -8.6 dB
   at slow_hot and S11 from 22 to 26 GHz -8.2 dB at fast_cold. Lb, Le and Lc
   were retuned on the macro's extraction with the sp and environment benches
   at every corner (a grid of about 60 points), and the tank's damping
   resistor shortened from 0.94 to 0.8 um. The S22 row and the environment's
   S21 row pull against each other through the damping, and the chosen point
   meets both with a few hundredths of a dB to spare.

xmsense across the rail on a fast supply ramp
   The startup bench ramps vcc in 10 us, and there no sg13_lv pair sees more
   than 1.32 V at 1.65 V. On a faster ramp, or with the supply switched on at
   full level, the reference has not started when the rail arrives, because
   the kick needs time to slew the large PMOS mirror gate. Until then
   xmsense's source and gate sit at vcc while its sink holds sn low, so the
   off thin-oxide device carries the whole rail. The datasheet requires a
   supply ramp of at least 10 us.

Space beside wide lines
   The cells were drawn to the plain least spaces, 0.18 um on Metal1 and
   0.21 um on Metal2 to Metal5. The kit asks 0.22 and 0.24 um beside a line
   wider than 0.3 and 0.39 um over a parallel run of more than 1 um (M1.e,
   M2.e to M5.e), and the kit's deck as signoff runs it reported none of
   the nine such spaces. The reference's diode straps beside xqa's emitter
   Metal1, the mirror's base Metal2 above the replica's emitter strap and
   the cascode's ground column beside Q1's emitter stacks and the cmims'
   plates were moved out to those spaces.
