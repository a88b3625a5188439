Design review
=============

Review of the plan
------------------

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. They looked for faults they could show with a
concrete case, by hand calculation from the kit's model cards. The table keeps
each finding, the fix that went into the design, the run that covers it and
its status. Unless a row says otherwise, the status comes from the whole
``signoff run signoff/iselna.toml`` in CI, where the three drawn cells are
simulated from their extracted layouts and the undrawn passives (match,
degeneration, load) from their schematics.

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
     - 17,206 points at tt; iip3 265,934 points (release run), 10 min 45 s
       in one iip3 bench run at tt on the extracted reference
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
       extracted core gives NFmin 0.99 dB, Ropt 42.6 ohm, Xopt 48.7 ohm
   * - R4
     - lossless output network leaves mu near 1.0003 off band
     - risks the mu row
     - 1.08 kohm rppd shunt at rf_out, 5 ohm rppd in series with C2
     - sp bench (mu_min and its frequency) at every corner; planted fault
       moving the vcas cmim to vcc must fail mu
     - mu_min 1.085 at worst (slow_hot, 11 GHz); the fault, now in the
       schematic and the layout alike, is caught at mu = 0.977 (fast_cold)
   * - R5
     - RB at the base of Q1 adds 0.4 to 0.6 dB of noise figure
     - minor
     - RB lands at the junction of Cin and Lb
     - ``make diagnostics`` prints rb_share_pct on the schematic, since
       extraction renumbers RB
     - 6.9 % of the output noise power at tt, about 0.1 dB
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
     - 0.440 V at slow process, 1.35 V, -40 C
   * - R8
     - a model with gm = Ic/VT reads S21 0.3 to 0.5 dB high at this current
       density
     - risks the model row
     - gm (with the emitter resistance folded in), Cpi, both base
       resistances, Cmu and the wiring capacitances are fitted to the
       extracted cascode block's three-port Y at each corner, at three
       currents and three supplies
     - model bench at every corner
     - met: the model's S21 is within 0.010 to 0.034 dB of the transistors;
       the fitted gm is 0.66 to 0.70 of Ic/VT
   * - R9
     - a resistor in Q2's base lead appears as inductance at its emitter and
       takes margin off mu
     - minor
     - no resistor in Q2's base lead
     - sp bench mu at fast_cold
     - mu_min 1.088 at fast_cold

Two facts changed from the plan during the first cut. Ropt crossed 50 ohm at 20
emitters rather than 24, and the replica is two Nx=1 instances at Q1's density
(0.6 mA) rather than one at 0.3 mA, so each replica instance draws its own
mismatch. Supply power is 10.14 mW at tt against the plan's 9.9 mW budget and
the 13 mW limit.

Review of the first circuit
---------------------------

The first circuit was reviewed on the schematic when it landed, by reading the
netlists and benches and by targeted simulations at tt, slow_hot, slow_cold and
fast_cold. The findings below were fixed with the drawn core. Figures are from
the extracted netlists of the three drawn cells unless a row says otherwise.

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
     - tt gain peak at 24.0 GHz (0.25 GHz steps); S21 18.08 dB at tt and
       15.85 dB at slow_hot, against 17.81 and 14.88 dB before the retune
   * - R11
     - mu hangs on the inductance in the vcas cmim's return (at fast_cold,
       50 pH gave mu 1.012 and 70 pH gave 0.72 on the schematic)
     - risks mu on silicon, unseen by the 1 to 60 GHz row
     - cmim drawn beside Q2's bases, its bottom plate carried at full width to
       the vss label at the south edge (2.8 pH by hand)
     - ``make stability``: mu from 1 to 100 GHz with 0 to 100 pH in the
       cascode cell's return, at fast_cold and slow_hot
     - mu stays above 1 up to 25 pH at fast_cold (0.994 at 28 GHz with 30 pH)
       and up to 40 pH at slow_hot; the limit is in the datasheet
   * - R12
     - extraction gives the HBTs' straps no R or L, yet 5 ohm of base wiring
       adds 0.47 dB of NF at slow_hot
     - risks nf and s21 on silicon
     - Q1's bases and emitters strapped by symmetric trees (Metal2 and
       TopMetal1); hand estimates 0.52 ohm and 4.4 pH (base), 0.21 ohm and
       4.3 pH (emitter)
     - ``make straps``: sp and noise at tt and slow_hot with the estimates
     - S21 17.86 dB and NF 1.50 dB at tt, 15.70 dB and 2.25 dB at slow_hot,
       against 18.08, 1.45, 15.85 and 2.19 dB without them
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
     - -3.01 dBm at -30 dBm per tone, slope 3.11 dB/dB, margin 46.9 dB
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
     - input P1dB -14.59 dBm (tt) and -13.62 dBm (slow_cold); ripple at
       rf_out -26.6 dB at 1 GHz, gain modulation 1.0 to 3.4 dB/V; power
       15.06 mW at fast_hot, 1.65 V. The trapezoidal tt run failed to converge
       at -15 dBm, so the bench integrates with gear
   * - R16
     - Q1's current rises 1.35 %/K above the replica's, and the replica sits in
       another cell
     - risks bias accuracy on silicon
     - the mirror cell is placed against the cascode cell with its replica
       pair at the edge that faces Q1's row (floorplan note in the datasheet)
     - datasheet; ``make diagnostics`` gives the schematic's temperature
       difference
     - the replica runs 0.27 K hotter than Q1 at tt (schematic), which the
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
     - with the drawn estimates mu stays above 1 from 0.1 to 200 GHz up to 15 pH of return at fast_cold (1.003 at 61 GHz) and 20 pH at slow_hot; the 50 pH aim is missed after three recorded attempts (doc/failures.rst); the kick decays by 252 to 282 dB/ns at every corner
   * - R18
     - the mu row looks only from 1 to 60 GHz, and some feed geometries ring
       above any S-parameter sweep
     - the locked row can pass an unstable amplifier
     - project rows mu_wide (least mu from 0.1 to 100 GHz) and kick (decay
       of the slowest ringing after a 1 ps, 1 mA pulse into mid and into c,
       0.2 ps steps over 2 ns) at every corner, in signoff/iselna.rows.toml
     - sp and kick benches at every corner
     - met at every corner: mu_wide 1.060 to 1.069 (least at 100 GHz), kick -252 to -282 dB/ns (slowest ringing at 21.4 to 23.3 GHz, the output tank)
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
     - every record within 80 %; the most used is the c bus on Metal2,
       4.1 mA on 3.24 um (63 %)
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
     - antenna clean in all three cells; every layer below its density
       minimum, as for any unfilled block (table in the datasheet)
   * - R22
     - wire resistance lowers the reference current by 2.3 %, hidden by
       capacitance-only extraction
     - bias accuracy
     - the output leg folded into three rows of ten fingers under Metal4
       vcc straps; the reference and the mirror extracted with wire
       resistance in their own configurations and in the whole one
     - block_ptat at tt with and without wire resistance; every row
     - 0.25 % (300.00 to 299.25 uA at tt); cell area 4472 um2 against
       11053 um2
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
     - lvs passes; ic_over_t 2.78 to 4.60 % over the corners
   * - R25
     - output match narrow and corner-dependent (S22 -5.2 dB at fast_cold)
     - integration gap
     - tank damped by 386 ohm across Lc; Lc, C1, C2 and the loss resistors
       retuned with Lb, Cin and Le; project rows s22 (23 to 25 GHz) and
       s11_wide (22 to 26 GHz)
     - sp bench at every corner
     - met at every corner: S22 at most -10.52 dB (slow_hot), S11 from 22 to 26 GHz at most -10.51 dB (fast_cold); S21 13.00 dB at slow_hot against 15.85 dB for the first core; over the 30 mismatch samples S22 reaches -8.76 dB (fast_cold, 1.35 V, make records)
   * - R26
     - Touchstone file without noise data, and its header naming another
       commit
     - views gap
     - the noise_band bench fits NFmin, Gamma opt and Rn from nine source
       impedances over 18 to 30 GHz, and ``make touchstone`` writes them
     - tests/test_touchstone.py reads a file back with scikit-rf and checks
       doc/iselna_tt.s2p against the noise bench
     - every corner regenerated by ``make touchstone`` at the release commit; the noise data of doc/iselna_tt.s2p give the noise bench's 1.681 dB at 24 GHz
   * - R27
     - npn13G2 pin geometry copied as literals in the layout script
     - maintainability
     - pin boxes and emitter windows read from the PCell, extents derived
       from Nx
     - layout script
     - done

Beside the findings, revision B halved the bias overhead. The replica is one
Nx=1 instance at Q1's current density, the mirror ratio is 20, and the
reference's output leg carries 300 uA. Supply power at tt is 9.62 mW
against 10.14 mW before, and short of the 9.5 mW aim. The return inductance
that ``make stability`` allows stays below its 50 pH aim, for the reason and
after the attempts recorded in doc/failures.rst.
