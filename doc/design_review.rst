Design review
=============

Review of the plan
------------------

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. They looked for faults they could show with a
concrete case, by hand calculation from the kit's model cards. The table keeps
each finding, the fix that went into the design, the run that covers it and
its status. Every status in this file is that of revision C: unless a row
says otherwise, it comes from the release run of revision C (``signoff run
--release`` on every configuration, the run that the README names), where
the three drawn cells are simulated from their extracted layouts and the
undrawn blocks (ESD, match, degeneration, load) from their schematics. A fix
column keeps the fix as it was made; later changes are in the status.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - function and iip3 transients stepping at 1 ps through the whole supply
       ramp, about 3 x 10^7 points a run
     - blocks the function rows
     - PWL tones that are zero until the bias settles, sampled near 1 ps
       over the last 3 ns, TMAX of 2 ns, 1 us ramp; the iip3 tones are SIN
       sources on a fixed 1 ps grid over their two 30 ns levels (R13)
     - function bench at every corner, tran_points printed beside gain_db
     - function 17,207 points at tt; iip3 275,310 points (``make iip3``,
       tt)
   * - R2
     - start-up figure that reads 0 us for a dead reference and negative for a
       live one
     - blocks the startup row
     - last exit from the 5 % band less the ramp end, floored at 0, and no
       figure when the settled current is under half its design value
     - tests/test_startup.py (three traces), startup bench at every corner
     - tests pass; 0 us at every corner, also with the reference alone
       extracted (signoff/iselna_ptat.toml)
   * - R3
     - Q1 of one Nx=8 device has Ropt near 140 ohm, so noise and power match
       are not simultaneous
     - risks the technique
     - Q1 sized from a sweep of NFmin and Ropt against emitter count at 6 mA
     - ``make noise-params`` at tt
     - 20 emitters (four Nx=5) give Ropt 48.7 ohm on bare devices; the
       extracted core gives NFmin 0.99 dB, Ropt 34.1 ohm, Xopt 46.7 ohm
       (``make noise-params``, tt), and Lb supplies Xopt
   * - R4
     - lossless output network leaves mu near 1.0003 off band
     - risks the mu row
     - 1.08 kohm rppd shunt at rf_out, 5 ohm rppd in series with C2
     - sp bench (mu_min and its frequency) at every corner; planted fault
       moving the vcas cmim to vcc must fail mu
     - revision C has a 510 ohm shunt and 2.6 ohm with C2, and a damped
       tank; mu from 1 to 60 GHz 1.081 at worst (slow_cold, at 60 GHz). The
       fault, in the schematic and the layout alike, aims at the s21 row
       since the tank was damped (S21 5.46 to 9.81 dB under it); it also
       takes mu to 0.940 at fast_cold
   * - R5
     - RB at the base of Q1 adds 0.4 to 0.6 dB of noise figure
     - minor
     - RB lands at the junction of Cin and Lb
     - ``make diagnostics`` prints rb_share_pct on the schematic, since
       extraction renumbers RB
     - 5.4 % of the output noise power at tt, about 0.24 dB of noise figure
       (``make diagnostics``, schematic)
   * - R6
     - no HBT conducts until the start-up does, and VBIC self-heating stalls
       at zero current when cold
     - risks start-up at cold
     - 197 kohm rppd bleed into the replica node, taken from vcas, which
       follows vcc within nanoseconds of a ramp step and is filtered by the
       2 pF cmim
     - startup and function benches at slow_cold and fast_cold
     - both met at every corner
   * - R7
     - with vcas at 0.95 vcc, Q1 has Vce of 0.36 V at slow_cold, below the
       model's fitted range
     - minor
     - vcas = 0.98 vcc
     - bias bench prints vce1_min_v over its grid
     - 0.438 V at slow process, 1.35 V, -40 C
   * - R8
     - a model with gm = Ic/VT reads S21 0.3 to 0.5 dB high at this current
       density
     - risks the model row
     - gm (with the emitter resistance folded in), Cpi, both base
       resistances, Cmu and the wiring capacitances are fitted to the
       extracted cascode block's three-port Y at each corner, at three
       currents and three supplies
     - model bench at every corner
     - met: the model's S21 is within 0.025 to 0.040 dB of the
       transistors; the fitted gm is 0.66 to 0.69 of Ic/VT
   * - R9
     - a resistor in Q2's base lead appears as inductance at its emitter and
       takes margin off mu
     - minor
     - no resistor in Q2's base lead
     - sp bench mu at fast_cold
     - mu_min 1.085 at fast_cold

Two facts changed from the plan during the first cut (figures of the first
cut). Ropt crossed 50 ohm at 20
emitters rather than 24, and the replica is two Nx=1 instances at Q1's density
(0.6 mA) rather than one at 0.3 mA, so each replica instance draws its own
mismatch. Supply power is 10.14 mW at tt against the plan's 9.9 mW budget and
the 13 mW limit.

Review of the first circuit
---------------------------

The first circuit was reviewed on the schematic when it landed, by reading the
netlists and benches and by targeted simulations at tt, slow_hot, slow_cold and
fast_cold. The findings below were fixed with the drawn core. Each fix column
gives the values of that fix; the statuses are revision C's, as above.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R10
     - output tank tuned low (gain peak at 22.85 GHz at tt, 21.75 GHz at
       slow_hot), so each 10 fF at c costs about 0.8 dB at slow_hot
     - risks s21 and s21_mismatch once drawn
     - Lc, C1, C2, Lb, Cin and Le retuned on the extracted cascode (260 pH,
       156 fF, 159 fF, 305 pH, 2.10 pF, 49 pH)
     - sp bench on the extracted netlist at every corner, with S21 at 23 and
       25 GHz and S22 at 24 GHz printed
     - retuned again for revisions B and C (Lc 307 pH, C1 99 fF, C2 19 fF,
       Lb 369 pH, Cin 5.9 pF, Le 38 pH); S21 16.14, 15.95 and 15.53 dB at
       23, 24 and 25 GHz at tt, 13.84 dB at 24 GHz at slow_hot
   * - R11
     - mu hangs on the inductance in the vcas cmim's return (at fast_cold,
       50 pH gave mu 1.012 and 70 pH gave 0.72 on the schematic)
     - risks mu on silicon, unseen by the 1 to 60 GHz row
     - cmim drawn beside Q2's bases, its bottom plate carried at full width to
       the vss label at the south edge (2.8 pH by hand)
     - ``make stability``: mu from 1 to 100 GHz with 0 to 100 pH in the
       cascode cell's return, at fast_cold and slow_hot
     - ``make stability`` now sweeps the ground that the amplifier shares
       with both ports (R33), with the chip's allowance in: mu above 1 up to
       30 pH at fast_cold and 55 pH at slow_hot; the limit is in the
       datasheet
   * - R12
     - extraction gives the HBTs' straps no R or L, yet 5 ohm of base wiring
       adds 0.47 dB of NF at slow_hot
     - risks nf and s21 on silicon
     - Q1's bases and emitters strapped by symmetric trees (Metal2 and
       TopMetal1); hand estimates 0.52 ohm and 4.4 pH (base), 0.21 ohm and
       4.3 pH (emitter)
     - the estimates sit in circuits/iselna.sp, so every bench of the whole
       amplifier carries them
     - revision B's redrawn straps: 1.37 ohm and 27 pH (base), 0.41 ohm and
       6.7 pH (emitter); with them S21 15.95 dB and NF 1.83 dB at tt,
       13.84 dB and 2.65 dB at slow_hot
   * - R13
     - IIP3 reads about 1 dB optimistic at -30 dBm per tone, and the IM3 floor
       is close to IM3
     - stretch figure only
     - SIN tones at -36 and -30 dBm after one bias settling, on fixed 1 ps
       steps with tight tolerances; the post prints the IM3 slope and the
       margin over an empty bin and refuses a slope outside 2.5 to 3.5 dB/dB
       or a margin under 10 dB. Near -24 dBm the slope is 3.46 to 3.55 dB/dB
       (-4.49 dBm at -24 dBm, refused), so the figure is taken at -30 dBm
     - iip3 bench at tt
     - -2.06 dBm at -30 dBm per tone (release run); at -36 dBm -2.08 dBm, slope 2.99 dB/dB,
       margin over the empty bin 19.5 dB (``make iip3``)
   * - R14
     - benches probe devices by instance name, which extraction renumbers, so
       every run would void
     - blocks every row once drawn
     - Q1's current from I(Le) - I(Lb), the reference output derived from it
       (ten times through the mirror); RB's noise share and self-heating moved
       to ``make diagnostics`` on the schematic
     - every bench on the extracted netlists in CI
     - every row measured in CI on the extracted netlists
   * - R15
     - Q2's Vcb is 8 to 24 mV, so input P1dB is near -14.6 dBm and vcas passes
       supply ripple to Q2's base
     - datasheet gap
     - P1dB, supply rejection and power over corners stated in the
       datasheet's application notes; no change to the circuit
     - ``make p1db`` and ``make ripple`` at tt and slow_cold; startup bench
       power at every corner
     - input P1dB -12.55 dBm (tt) and -13.12 dBm (slow_cold); ripple at
       rf_out -30.9 dB (tt) and -30.0 dB (slow_cold) at 1 GHz, gain
       modulation 0.7 to 2.3 dB/V; power 14.68 mW at fast_hot, 1.65 V. The
       bench integrates with gear, and its levels end at -12.5 dBm, where
       the run still converges
   * - R16
     - Q1's current rises 1.35 %/K above the replica's, and the replica sits in
       another cell
     - risks bias accuracy on silicon
     - the mirror cell is placed against the cascode cell with its replica
       pair at the edge that faces Q1's row (floorplan note in the datasheet)
     - datasheet; ``make diagnostics`` gives the schematic's temperature
       difference
     - the replica runs 0.11 K hotter than Q1 at tt (schematic), which the
       emitter resistor already trims


Review of the drawn core
------------------------

The drawn core was reviewed at its landing on the extracted cells: the GDS
rendered and measured, the extracted netlists read, the kit's antenna and
density decks run on each cell, and targeted simulations with hand-estimated
feeds and returns. The findings below were fixed in revision B of the three
cells. The statuses in the tables above are those of the first drawn core;
revision B's figures are in the datasheet and in this table, which names the
run behind each. Unless a row says otherwise, a status comes from the release
run of revision B (``signoff run --release`` on every configuration), with
the three cells extracted, the mirror and the reference with wire resistance,
and the cascode's strap, feed and return estimates in the top level.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R17
     - Q2's bases fed from the vcas cmim along one bus (21 to 84 pH), which
       breaks mu near 60 to 105 GHz and in band with 20 pH of return
     - silicon risk (oscillation)
     - two cmims of 1.03 pF over the Q2 pairs (2.07 pF together), their
       Metal5 plate on vcas; each base bar fed through a Metal1 plate and
       five via stacks, 2.7 ohm and 1.4 pH a base by hand; the 300 ohm tap
       reaches the bases
     - ``make stability`` to 200 GHz and ``make kick``, with the estimates
     - revision B: mu above 1 up to 15 pH of the cell's own return at fast_cold, the 50 pH aim missed after three recorded attempts (doc/failures.rst); R34 corrects the cause. Revision C: with the chip's allowance in, mu stays above 1 up to 30 pH of shared ground at fast_cold and 55 pH at slow_hot (``make stability``); the kick decays by 313 to 326 dB/ns at every corner
   * - R18
     - the mu row looks only from 1 to 60 GHz, and some feed geometries ring
       above any S-parameter sweep
     - the locked row can pass an unstable amplifier
     - project rows mu_wide (least mu from 0.1 to 100 GHz) and kick (decay
       of the slowest ringing after a 1 ps, 1 mA pulse into mid and into c,
       0.2 ps steps over 2 ns) at every corner, in signoff/iselna.rows.toml
     - sp and kick benches at every corner
     - met at every corner: mu_wide 1.080 to 1.097 (least at 61 to 64 GHz), kick -313 to -326 dB/ns; the kick row's text says what it measures (R36)
   * - R19
     - straps over the kit's DC density (Q2's collector bus 2.7 mA/um on
       Metal2 at fast_hot, the c port about six Via2 cuts, iref and the
       reference's vcc rail on narrow Metal1)
     - reliability
     - every strap and via array sized from its fast_hot, 1.65 V current and
       recorded by the layout script, which refuses more than 80 % of the
       limit; c rises to TopMetal1 at the north edge through 72 cuts of each
       of Via2 to Via4 and 18 TopVia1 cuts, sized for 10 mA
     - ``make straps-table`` (the datasheet's current-density table)
     - every record within 80 %, with Q1's current taken as 8.4 mA
       (8.32 mA at fast_hot); the most used is the c bus on Metal2, 4.2 mA on
       3.24 um (65 %)
   * - R20
     - no contacted substrate tie near the HBTs
     - silicon risk
     - a ptap1 ring round the cascode's 2 x 4 array, strapped to the vss
       straps; a tie ring round the replica; tie strips west, north and east
       of the reference's npn array
     - drc and lvs in each cell's configuration
     - drc and lvs pass in all three
   * - R21
     - antenna and density decks not run, and no no-fill over the RF nets
     - silicon risk
     - no-fill on every metal, Activ and GatPoly over the cascode, drawn as
       the cell iselna_cascode_nofill in the cascode's coordinates, because
       Magic reads the blockage as an obstruction and drops the RF nets'
       coupling capacitance (pending row with a 'tool:' reason); antenna and
       density decks by hand
     - ``make decks``; ``make layout`` checks the blockage's coverage
     - antenna clean in all three cells; the layers below their density
       minimum listed in the datasheet (``make decks`` on revision C's
       cells); R40 adds the delivery cell
   * - R22
     - wire resistance lowers the reference current by 2.3 %, hidden by
       capacitance-only extraction
     - bias accuracy
     - the output leg folded into three rows of ten fingers under Metal4
       vcc straps; the reference and the mirror extracted with wire
       resistance in their own configurations and in the whole one
     - block_ptat at tt with and without wire resistance; every row
     - 0.25 % (300.00 to 299.25 uA at tt, revision B's run); cell area
       4472 um2 against 11053 um2; block_ptat gives 299.2 uA at tt with the
       iref cmim in (``make blocks``)
   * - R23
     - b and e ports at one point, c on Metal2 inside the cell, vcas at the
       far edge
     - integration risk
     - ports on TopMetal1 at the edges that face their blocks: b west, e
       south, c north, vcas east toward the mirror
     - port table and layout plot in the datasheet
     - done
   * - R24
     - RB at the end of the mirror's resistor row
     - bias accuracy
     - RB in the middle of the 21 units, at the centroid of the twenty
       replica base units
     - lvs and ic_over_t in the mirror's configuration
     - lvs passes; ic_over_t 3.27 to 5.16 % over the corners
   * - R25
     - output match narrow and corner-dependent (S22 -5.2 dB at fast_cold)
     - integration gap
     - tank damped by 386 ohm across Lc; Lc, C1, C2 and the loss resistors
       retuned with Lb, Cin and Le; project rows s22 (23 to 25 GHz) and
       s11_wide (22 to 26 GHz)
     - sp bench at every corner
     - met at every corner: S22 at most -10.48 dB (fast_cold), S11 from 22 to 26 GHz at most -10.33 dB (slow_hot); S21 13.84 dB at slow_hot; the stretch rows over 30 mismatch samples at 1.35 V give S22 -8.81 dB (8 of 120 above -10 dB) and wide S11 -9.51 dB (12 of 120)
   * - R26
     - Touchstone file without noise data, and its header naming another
       commit
     - views gap
     - the noise_band bench fits NFmin, Gamma opt and Rn from nine source
       impedances over 18 to 30 GHz, and ``make touchstone`` writes them
     - tests/test_touchstone.py reads a file back with scikit-rf and checks
       doc/iselna_tt.s2p against the noise bench
     - every corner regenerated by ``make touchstone`` on revision C (commit 3a30b84); the noise data of doc/iselna_tt.s2p give the noise bench's 1.829 dB at 24 GHz (tests/test_touchstone.py)
   * - R27
     - npn13G2 pin geometry copied as literals in the layout script
     - maintainability
     - pin boxes and emitter windows read from the PCell, extents derived
       from Nx
     - layout script
     - done

Beside the findings, revision B halved the bias overhead. The replica is one
Nx=1 instance at Q1's current density, the mirror ratio is 20, and the
reference's output leg carries 300 uA. Supply power at tt was 9.62 mW
against 10.14 mW before; revision C's is 9.84 mW, within its 11 mW budget.


Review of the plan beyond the specification
-------------------------------------------

The plan for the power-down and the hard macro was reviewed once before any
work on them, by hand from the kit's model cards and on the extracted cells.
The hard macro is built; the power-down is not.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R28
     - off state with pg held at vcc: xmsense sees 1.65 V, xm2 and xmout
       about 1.43 V; an sg13_lv inverter on a control pin sees 1.65 V
     - breaks the 1.32 V stress limit in a mode
     - an sg13_hv header for the reference's PMOS sources and NWell; mode
       logic and switches of sg13_hv devices
     - toggle bench with a stress figure over every lv terminal; a planted
       patch
     - open: the power-down is not built
   * - R29
     - off current: the kick's 15 uA and the bleed's 5.4 uA (mirrored ten
       times) give about 60 uA at fast_hot against 5 uA
     - fails the off-current row
     - st forced low and xmsink driven from enable; the vcas divider cut in
       its top leg
     - off current read at least 2 us after enable falls, tt and fast_hot
     - open: the power-down is not built
   * - R30
     - no single low-gain technique meets the plan's targets
     - blocks the low-gain rows
     - compare the techniques by hand first and choose a combined one
     - comparison table in the datasheet
     - superseded: the amplifier keeps one gain, and gain steps belong to
       the switchable-gain stage (R49-R53)
   * - R31
     - on the macro's flat extraction, inner nets that the bias and startup
       benches probe (mid, pg, na, sn) are renamed; the model fits the
       cascode cell alone
     - voids two locked rows on the macro
     - every probed net a port of its leaf cell, labelled at the edge; the
       model fitted on the macro's extraction
     - bias and startup benches on every configuration; a whole run on the
       macro
     - done: mid, pg, na and sn are ports of their leaf cells, and the bias
       and startup benches read them on the macro's extraction (release run:
       Ic/T 5.33 %, start-up 0 us); the model is fitted through the macro's
       b, e and c, with its error at 0.10 to 0.50 dB
   * - R32
     - a continuous tone for 2 us after enable at 1 ps steps adds 24 to
       100 minutes to CI
     - breaks CI's time aim
     - a toggle bench without tone, and a turn-on bench with 3 ns tone
       windows
     - time-point counts printed; CI time recorded
     - open: the power-down is not built


Review of revision B
--------------------

Revision B was reviewed at its landing on the extracted cells, with the
amplifier's grounds and supply split into their drawn and integration
parts. Every row of the specification was met; the findings are the
amplifier's margins in a chip. Revision C answers them, and the statuses
are from its release run unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R33
     - 6 pH of ground shared by the amplifier and both ports takes mu below
       1 near 60 GHz (0.925 at 10 pH), and 10 pH takes S11 at 24 GHz to
       -8.7 dB
     - silicon risk (oscillation)
     - the environment bench and its rows; the ESD's loss at the input and
       the damped tank and decoupling; the input retuned
     - environment bench at every corner; ``make stability`` sweeps the
       common ground to 100 pH
     - met: mu 1.105 to 1.110 from 0.1 to 200 GHz with 10 pH at every
       corner; ``make stability`` 30 pH at fast_cold and 55 pH at slow_hot
       (aim 20 pH); runs on copies without the ESD or without xrc give 5 and
       10 pH (doc/failures.rst)
   * - R34
     - the join of the cascode's vss labels to Le's ground (8 to 16 pH), the
       cmim plates' corner joins and the ptap1 ring's end straps were left
       out of the return estimate; the failure note blamed the substrate
     - silicon risk; wrong note
     - the join estimated (two TopMetal1 straps, 8.3 pH and 0.07 ohm in
       parallel) with its working in circuits/iselna.sp; the cell's own
       return redrawn with the macro
     - ``make stability`` with the revised estimates; failure note
     - done: vss pins 4 um either side of e, a TopMetal1 bar from both
       plates, the ring strapped at seven points; return 6.0 pH and join
       1.6 pH by hand; ``make stability`` on the macro 20 pH at fast_cold and
       30 pH at slow_hot
   * - R35
     - no decoupling of vcc at the tank: 80 pH in the feed takes S22 to
       -9.1 dB, and a bond wire is about 1 nH
     - integration risk
     - a 1.9 pF cmim at Lc's supply end inside iselna_load, beside 9.6 pF in
       series with 10 ohm
     - environment bench with vcc through 1 nH
     - met: S22 in the environment at most -10.90 dB (slow_hot); the feed
       may reach 5 nH at every corner (``make tolerance``)
   * - R36
     - the kick row reads the decay with 50 ohm at both ports, so it is no
       stability margin; its post took about 70 s a corner
     - the row's meaning overstated; CI time
     - the row and the datasheet say what it measures; the post averages on
       the 0.2 ps grid with a cumulative sum
     - kick bench; tests/test_kick.py
     - done: -313 to -326 dB/ns at every corner; the stability margin is
       mu's (environment bench, ``make stability``)
   * - R37
     - no pad and no ESD at the input: +30 fF at rf_in breaks the wide S11
       row and +60 fF the specification's S11
     - integration risk
     - iselna_esd (the kit's diodevdd_2kv and diodevss_2kv) with the match
       retuned; 40 fF of pad in the environment bench
     - sp bench (ESD in, no pad); environment bench (40 fF)
     - met: wide S11 at most -10.33 dB (sp bench); S11 at most -10.34 dB
       with 40 fF (environment); rf_in may reach 88 fF at every corner
       (``make tolerance``)
   * - R38
     - the margins are gone: +2 fF at c breaks S22 at slow_hot; +5 ohm and
       +20 pH leave 0.39 dB of S21 in the worst mismatch sample; the damped
       tank costs 3.2 dB at tt and 2.85 dB at slow_hot, not 2.5 dB
     - silicon risk; FoM
     - the specification's rows held with the whole environment; a tank
       whose resonance moves less over the corners
     - environment bench at every corner; ``make tolerance``
     - environment rows met; c may take +24 fF at every corner; the damping
       costs 3.18 dB at tt and 2.61 dB at slow_hot (sp bench on a copy
       without xrc), as the datasheet now says. The tank with less corner
       spread is not built: three recorded attempts leave S21 at 13.84 dB at
       slow_hot against the 14 dB budget (doc/failures.rst)
   * - R39
     - the b trunk runs over unshielded substrate (16.6 fF of b's
       capacitance), whose loss costs 0.09 to 0.42 dB of NF
     - NF unmodelled
     - a patterned Metal1 shield under the trunk, or a shorter trunk
     - noise bench; strap estimates
     - done by shortening: the trunk is 28.6 um and b's capacitance to the
       substrate fell by a third (16.5 to 11.3 fF); a slotted shield added
       4 fF at b; the noise cost was scaled, not simulated
   * - R40
     - the no-fill reaches no integrator, and the pending reason named
       signoff where the kit's Magic tech file is the cause
     - silicon risk; pending reason inexact
     - a delivery cell that places both; the pending reason corrected
     - DRC of the delivery cell; the kit's fill script
     - done: iselna_delivery places iselna_core with iselna_core_nofill
       over the macro and the keep-outs; the kit's DRC deck finds only the
       global density minimums; the kit's fill script, inside a scratch
       frame, put no fill inside the no-fill
   * - R41
     - without the kick the reference self-starts after 47 us at tt and
       never at slow_cold, and nothing guards the kick
     - start-up unguarded
     - a planted fault tying xmkick's gate to vss, caught by the startup
       row; the slow self-start in the datasheet
     - faults check of signoff/iselna_ptat.toml
     - caught: with the fault the reference carries 3.8, 2.5 and 4.7 uA at
       tt, slow_cold and fast_cold after 40 us and the row gives no figure;
       the stress over ramps to 1.35 V is open with the power-down. Ramps
       faster than 10 us put the whole rail across xmsense at 1.65 V, so the
       datasheet requires at least 10 us
   * - R42
     - the mismatch S22 and S11 figures came from reading sample logs
     - figures without a run
     - stretch rows with 30 samples at 1.35 V for S22 and wide S11
     - whole run
     - done: S22 -8.81 dB (8 of 120 samples above -10 dB), wide S11
       -9.51 dB (12 of 120), printed as missed stretch rows
   * - R43
     - the model's temperature claim compared fits at two currents, one
       outside its fitted span; only S21 was compared
     - model claim overstated
     - quote like for like; refuse a current outside the span; print S11
       and NF errors
     - model bench; tests
     - done: the model refuses a current outside its fitted span, the bench
       prints S11 and NF errors and the span, and ``python3 -m iselna.records
       temperature`` compares fits at one current (on revision C's fits the
       cold fit carried to 85 C is 0.5 dB low in S21 and 0.9 to 1.3 dB off
       in S11)
   * - R44
     - stale and contradictory documents
     - documents
     - refresh every status and figure from the next revision's release run
     - the documents at the release
     - done for revision C: this table, the datasheet and the README name
       the release run or the make target behind each figure


Review of the plan for revision C
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R45
     - a 1 nH vcc feed makes the input reflect with gain at 1.2 to 2.5 GHz
       (mu -1.19 at fast_cold), and a plain decoupling cmim does not cure it
     - oscillation risk at low frequency
     - damped decoupling (9.6 pF with 10 ohm beside 1.9 pF); a 1.95 pF cmim
       from iref to vss drawn in the reference; the environment bench on a
       log grid of 200 points a decade
     - environment bench at every corner
     - met: mu at least 1.105 from 0.1 to 200 GHz; a copy without the
       damping branch gives -1.21 at 2.4 GHz at fast_cold; the feed may
       reach 5 nH (fast_cold) before mu breaks
   * - R46
     - the S21 budget can't meet a 12 dB environment row; a second-order
       output network gains little under the S22 constraint
     - an own gating row out of reach
     - the environment S21 row at 11 dB with 12 dB printed as a stretch;
       budgets of 14 dB at slow_hot on the sp bench, NF 1.9 dB and 11 mW at
       tt; the c allowance +5 fF
     - environment and sp benches at every corner
     - environment S21 11.54 dB at slow_hot (row met, stretch missed); sp
       S21 13.84 dB at slow_hot, under its 14 dB budget after three recorded
       attempts; NF 1.83 dB and 9.84 mW at tt, within budget
   * - R47
     - signoff extracts no ESD device, and once the returns join on one
       drawn plane their estimates have no node to sit on
     - blocks the macro step
     - the ESD stays a schematic block; the macro keeps each return as its
       own ground pin
     - macro configuration; delivery cell's decks
     - done: iselna_esd is schematic; the macro has the pins vss and
       vss_load, with the tank's decoupling on vss beside the cascode's
       plates, joined at Le's ground pin through estimates in
       circuits/iselna.sp; the kit's LVS deck can't run on the delivery
       cell (signoff/pending)
   * - R48
     - an sg13_hv xmsense leaves the kick on for good (10.39 mA at tt), hidden
       from the startup row
     - breaks the power row and the bias
     - keep xmsense sg13_lv with an hv device in its drain, or change the
       detector; a row on the kick's current after settling
     - startup bench at every corner; a planted fault
     - open: the power-down is not built
   * - R54
     - spaces of 0.20 to 0.235 um beside lines wider than 0.3 um (Metal1)
       and 0.39 um (Metal2 to Metal5) in all three cells, below M1.e and
       Mn.e; the kit's deck as signoff runs it does not flag them
     - silicon risk
     - the wires moved out to 0.22 and 0.24 um
     - a one-off KLayout script of the rules as the kit's rule table words
       them, not in the repository
     - done: none left in the cells, the macro or the delivery cell at
       0631121; every configuration passes its release run there


Review of the plan for the switchable-gain stage
------------------------------------------------

R49 to R53 (the stage's switch stress, its loss budget, the chain's P1dB,
its shared ground and its CI time) are findings against the plan of the
switchable-gain stage, which is not built. Each stays open until the stage's
benches cover it.
