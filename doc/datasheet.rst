Iselna datasheet
================

Iselna is a 24 GHz low-noise amplifier for IHP SG13G2. An npn13G2 cascode with
inductive emitter degeneration is matched to 50 ohm for noise and power at the
same time, and a PTAT reference biases it through a replica mirror. It runs
from 1.35 to 1.65 V over -40 to 85 C and drives a 50 ohm mixer input. This is
revision C: the amplifier carries its own input ESD, a damped supply
decoupling and a filter on its bias current. On nominal devices it holds the
specification's rows with the chip's allowance of ground, supply feed, pad and
wiring around it (section "In the chip"). With that allowance and mismatch
drawn, some samples at slow_hot fall below 11 dB of S21 (a fixed-seed run on
the extracted macro that no project bench repeats), so the mismatch row holds
only in the 50 ohm bench.

Everything but the three inductors and the ESD diodes is drawn as one hard
macro, iselna_core (section "Hard macro"). Unless another run is named, the
figures of the Performance, In the chip and Hard macro sections come from the
release run of the macro (``signoff run --release signoff/iselna.toml``) that
the README names, at the five locked corners, with iselna_core simulated from
its extraction (capacitance only) and the inductors and the ESD from their
schematics. Sections that name revision C's runs (noise match, linearity,
supply rejection, yield and the model's records) were made on the cells
extracted alone before the macro and have not been rerun on it. The
resistance and inductance that the extraction leaves out (the cascode's
straps, the macro's c wire and the returns) are estimated by hand and placed
at the macro's pins in circuits/iselna.sp, so every bench carries them.

Ports
-----

======  ======  =====================================================
port    kind    function
======  ======  =====================================================
rf_in   input   50 ohm RF input with the kit's 2 kV ESD diodes to vcc
                and vss, DC-blocked by Cin inside iselna_match
rf_out  output  50 ohm output, DC-blocked by C1 inside iselna_load
vcc     supply  1.35 to 1.65 V, ramped up in at least 10 us
                (Start-up), decoupled at the tank inside iselna_load
vss     ground  substrate and return
======  ======  =====================================================

Performance
-----------

=================================  ===========  ==========  ===============
quantity                           typical      worst       limit
=================================  ===========  ==========  ===============
S21 at 24 GHz                      17.60 dB     15.15 dB    at least 11 dB
noise figure at 24 GHz             2.10 dB      2.92 dB     at most 4.5 dB
worst S11, 23 to 25 GHz            -18.14 dB    -14.48 dB   at most -7 dB
least mu, 1 to 60 GHz              1.165        1.092       above 1
least mu, 0.1 to 100 GHz (own)     1.132        1.092       above 1
worst S22, 23 to 25 GHz (own)      -12.78 dB    -10.04 dB   at most -10 dB
worst S11, 22 to 26 GHz (own)      -14.51 dB    -11.97 dB   at most -10 dB
kick decay (own)                   -202.1       -183.0      at most -20
                                   dB/ns        dB/ns       dB/ns
in the chip's allowance (own):
least mu, 0.1 to 200 GHz           1.090        1.082       above 1
S21 at 24 GHz                      12.73 dB     11.16 dB    at least 11 dB
worst S11, 23 to 25 GHz            -9.98 dB     -9.23 dB    at most -7 dB
worst S22, 23 to 25 GHz            -18.09 dB    -14.30 dB   at most -7 dB
noise figure at 24 GHz             3.08 dB      4.00 dB     at most 4.5 dB
IIP3 at -30 dBm per tone           -2.69 dBm                at least -10 dBm
supply power, 1.5 V, 27 C          9.97 mW                  at most 13 mW
supply current, 1.5 V, 27 C        6.64 mA
Q1 collector current, 1.5 V, 27 C  6.20 mA
model S21 against transistors      0.278 dB     0.496 dB    at most 0.5 dB
=================================  ===========  ==========  ===============

All figures are from the macro's extraction with the inductors and the ESD
as schematic. Rows marked (own) are the project's own, in
signoff/iselna.rows.toml, and gate like the specification's. The worst S21,
noise figure and environment S21 and S11 are at slow_hot (ss, 1.35 V, 85 C),
S22 at slow_cold, the wide S11 and the least mu at fast_cold. The supply
current is the supply power over 1.5 V (startup bench); Q1's current is the
model bench's operating point.

Over 30 mismatch samples at 1.35 V at each slow and fast corner, S21 stays at
14.43 dB or more (slow_hot, sample 15). S22 from 23 to 25 GHz reaches
-8.74 dB (slow_hot, sample 24), and 41 of the 120 samples lie above -10 dB
(19 at slow_cold, 18 at slow_hot, 4 at fast_cold), so the S22 stretch row
holds only for the nominal devices. S11 from 22 to 26 GHz stays at -11.13 dB
or lower in every sample. The input P1dB was not rerun on the macro
(-12.55 dBm at tt and -13.12 dBm at slow_cold on revision C's cells,
Linearity). Revision C's budget of 1.9 dB of noise figure at tt is missed
(2.10 dB); the macro's input wiring costs 0.26 dB of it (Hard macro).

The corners are tt (1.5 V, 27 C), slow_cold and slow_hot (ss with the wcs
resistor, capacitor and HBT models, 1.35 V, -40 C and 85 C), and fast_cold and
fast_hot (ff with the bcs models, 1.65 V, -40 C and 85 C). The table below is
written by ``make tables`` from the values.csv of the release run.

.. include:: corners.rst

=========  =========  =========  =========  =========  ========  =======
corner     S21 dB     S21 dB     S21 dB     S22 dB     NF dB     mu, 0.1
           23 GHz     24 GHz     25 GHz     24 GHz     24 GHz    to 100
=========  =========  =========  =========  =========  ========  =======
tt         17.81      17.60      17.11      -15.8      2.10      1.132
slow_cold  16.75      16.37      15.74      -12.8      1.90      1.123
slow_hot   15.63      15.15      14.42      -13.2      2.92      1.125
fast_cold  19.47      19.58      19.38      -15.3      1.44      1.092
fast_hot   18.70      18.70      18.40      -17.3      2.21      1.132
=========  =========  =========  =========  =========  ========  =======

The band is flat within 0.7 dB from 23 to 25 GHz at tt and within 1.3 dB at
slow_hot, where the tank peaks low (sp bench, release run). The least mu from
0.1 to 100 GHz lies at 100 GHz at the slow corners and tt and at 34 GHz at the
fast ones. The kick bench's slowest ringing decays by 183 to 230 dB/ns. The
plots below and the Touchstone files are revision C's, from the cells
extracted alone, and were not regenerated on the macro.

.. image:: sparams.png

The band from 18 to 30 GHz at the five corners comes from ``make touchstone``,
which writes one Touchstone file a corner from the sp bench on the extracted
cells, with the two-port noise parameters from the noise_band bench (NFmin,
Gamma opt and Rn / 50 from 18 to 30 GHz, fitted at each frequency from
``.noise`` at nine source impedances and referred to a 290 K source). The
typical one is doc/iselna_tt.s2p. Its header says what it holds: the ESD
diodes are in, the inductors are lumped with Q = 15 at 24 GHz, and no pad,
bond wire or chip ground is included.

.. image:: sparams_corners.png

Supply power over the corners is given in the application notes.

In the chip
-----------

The rows above hold in the sp bench's ideal surroundings: 50 ohm ports whose
ground is the amplifier's own, and an ideal vcc. On a die, the amplifier's
joined ground reaches the ports' ground through a shared inductance, vcc
arrives through a bond wire, and the pads and wiring add capacitance. The
environment bench (benches/environment.sp, with the allowance in
benches/chip.inc) puts the chip's allowance around the same top level:

=====================================  ==========================================
element                                allowance
=====================================  ==========================================
common ground                          10 pH from the amplifier's joined ground to
                                       the ground of both 50 ohm ports
vcc feed                               1 nH (a bond wire and pad)
rf_in                                  40 fF to ground (an RF pad)
c                                      +5 fF (extraction error at Q2's collector)
Q1's base                              +5 ohm in series
Le                                     +20 pH
=====================================  ==========================================

It sweeps S-parameters from 0.1 to 200 GHz on a log grid of 200 points a
decade and the noise figure at 24 GHz. Five project rows gate it at every
corner (the Performance table), with stretch rows printed beside them: S21 at
least 12 dB, and S11 and S22 at most -10 dB.

==========  ======  ======  =======  =======  ======  ===========
corner      S21 dB  NF dB   S11 dB   S22 dB   mu      at GHz
==========  ======  ======  =======  =======  ======  ===========
tt          12.73   3.08    -9.98    -18.09   1.090   200
slow_cold   12.07   2.74    -10.26   -15.51   1.087   191
slow_hot    11.16   4.00    -9.23    -14.86   1.098   170
fast_cold   13.88   2.26    -10.29   -14.30   1.082   200
fast_hot    13.26   3.31    -9.71    -14.37   1.093   200
==========  ======  ======  =======  =======  ======  ===========

Every environment row is met. The S21 stretch row of 12 dB is missed at
slow_hot (11.16 dB) and the S11 stretch row of -10 dB at tt, slow_hot and
fast_hot (-9.23 dB at worst); the S22 stretch row is met. The allowance takes
3.9 to 5.7 dB of S21 and adds 0.8 to 1.1 dB of noise figure. The macro was
tuned with Le at 18 pH, so the allowance's +20 pH at Le more than doubles the
degeneration, which is most of the loss.

Tolerance
~~~~~~~~~

``make tolerance`` steps each element of the allowance alone, with the rest
at its allowance, until one of the five environment rows breaks (the
tolerance bench, extracted cells, every corner; each corner's table is kept in
build/tolerance). The table gives the largest value that kept every row and
the row that broke at the next step.

=============  =========  =====================  =====================  ===================
element        allowance  largest passing,       first to break there   at tt
                          worst corner
=============  =========  =====================  =====================  ===================
common ground  10 pH      14 pH (slow_hot)       S21 10.97 dB           24 pH (mu)
vcc feed       1 nH       5 nH (fast_cold)       mu -1.22               11 nH (mu)
rf_in          40 fF      56 fF (slow_hot)       S21 10.98 dB           78 fF (S11)
c              +5 fF      +16 fF (slow_hot)      S21 10.99 dB           +43 fF (S22)
rf_out         0 fF       45 fF (slow_hot)       S21 10.98 dB           100 fF (S22)
Q1's base      +5 ohm     +6 ohm (slow_hot)      S21 10.86 dB           +17 ohm (NF)
=============  =========  =====================  =====================  ===================

================  =======  =========  ========  =========  ========
element           tt       slow_cold  slow_hot  fast_cold  fast_hot
================  =======  =========  ========  =========  ========
common ground pH  24       28         14        21         22
vcc feed nH       11       15.5       none      5          6.5
                                      to 20
rf_in fF          78       80         56        82         76
c fF (added)      43       39         16        48         47
rf_out fF         100      98         45        90         90
base ohm (added)  17       12         6         22         14
================  =======  =========  ========  =========  ========

The gain at slow_hot is what the surroundings spend first: every element but
the feed breaks the S21 row there, with little to spare beyond the allowance
(14 pH of common ground against 10, +6 ohm at the base against +5). The vcc feed breaks mu at the fast corners, where a bond wire longer
than 5 nH brings back the low-frequency loop of the next section.

Stability with a shared ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output current through a ground inductance that the input loop shares
feeds the input near 40 to 60 GHz. ``make stability`` sweeps the common
ground from 0 to 100 pH in 5 pH steps at fast_cold and slow_hot, with the
rest of the allowance in, and records the largest value that keeps mu above 1
from 0.1 to 200 GHz (stability bench, macro extracted).

==========  =====  =====  =====  =====  =====  =====  =====  =====
common pH   0      10     20     30     35     40     50     60
==========  =====  =====  =====  =====  =====  =====  =====  =====
fast_cold   1.084  1.082  1.022  0.791  0.661  0.531  0.293  0.099
slow_hot    1.097  1.098  1.093  1.033  0.969  0.896  0.736  0.569
==========  =====  =====  =====  =====  =====  =====  =====  =====

mu stays above 1 up to 20 pH at fast_cold, where 25 pH breaks it at 43 GHz,
and up to 30 pH at slow_hot (35 pH breaks it at 40 GHz), which meets the aim
of 20 pH with nothing to spare. Revision C's cells alone, with Le at 38 pH,
held 30 and 55 pH; the macro was tuned with Le at 18 pH, which leaves less
loss in the input loop. On revision C's cells the margin rested on loss far
out of band at the input: in copies of the tree with one part removed
(stability bench at fast_cold), the limit was 5 pH without the ESD diodes,
whose 6 to 8 ohm in series with their 54 fF load the input loop near 60 GHz,
and 10 pH without the tank's damping resistor (doc/failures.rst). Those
copies were not rerun on the macro.

Integration notes
~~~~~~~~~~~~~~~~~

ESD
   iselna_esd places the kit's diodevdd_2kv from rf_in to vcc and
   diodevss_2kv from vss to rf_in, about 54 fF at the input's bias with 6 to
   8 ohm in series. Cin, Lb and Le are tuned with them in, and the
   shared-ground margin above depends on their loss, so the ESD must not be
   changed without rerunning the environment and stability benches. signoff
   extracts no ESD device, so the block stays schematic.
Pad allowance
   The match holds the environment rows with up to 56 fF at rf_in at every
   corner (40 fF allowed) and up to 45 fF at rf_out, both set by S21 at
   slow_hot. A pad and its wiring at rf_in larger than that must be absorbed
   by retuning Lb and Cin. The macro already holds Cin's bottom plate
   (27 fF to the substrate) at rf_in.
Ground
   The macro's ground pins are vss (the substrate, the cascode's return, the
   mirror and the reference, and the tank's decoupling) and vss_load (C2,
   the shunt and the damping branch). The chip's ground must join at Le's
   ground pin, beside e, and the delivery cell's bar joins vss_load there
   (24 pH and 0.17 ohm, Strap estimates). That joined node must reach the
   ground of the two ports through at most 14 pH at every corner, 20 pH for
   mu alone. The vss pins beside rf_in and rf_out are where the ports'
   grounds meet the amplifier's.
Inductors
   Lb (400 pH), Le (18 pH) and Lc (275 pH), each with Q = 15 at 24 GHz, are
   drawn by the integrator in the keep-out boxes of the Hard macro section,
   between the pins named there. Every figure here takes them as lumped
   elements, so a spiral's own capacitance and its coupling to its
   neighbours (Lb's and Le's boxes are 4 um apart, about 2.6 pH of mutual
   inductance by hand) are not in them.
Supply decoupling
   iselna_load holds the tank's supply end with a 1.9 pF cmim (3.4 ohm at
   24 GHz), whose ground plate is joined to the cascode's ground plates
   9.1 um away, and damps the 1 nH feed with 9.6 pF (two 4.8 pF halves) in
   series with 10 ohm, near sqrt(L/C) of the feed and the cmim. A plain cmim rings with the feed near
   1.4 GHz, and the input then reflects with gain. A 1.95 pF cmim from iref to
   vss, drawn in the reference, keeps the fed vcc off the bias node through
   the reference's output leg and RB. The feed may reach 5 nH at every corner
   before mu breaks. The decoupling carries no DC.

Model
-----

``iselna/model.py`` gives S21, S11 and the noise figure from 18 to 30 GHz as
functions of Q1's collector current, temperature and supply. Q1 and Q2 are
hybrid-pi devices. They share gm (with a delay), Cpi and the base current,
since both have 20 emitters and carry the same current. Each has its own base
resistance, and Q1 its Cmu. The extracted wiring adds capacitances from b and
e to ground, from c to ground, to Q2's emitter, to b and to e, and an output
conductance at c. The emitter resistance is folded into gm, so gm is the
effective transconductance. Noise comes from the base and collector shot noise
and the thermal noise of the base resistances, with two scale factors fitted
to the cascode's simulated noise parameters. The undrawn blocks are lumped
elements whose values are read from the netlist at the corner. Every inductor
takes the loss that gives Q = 15 at 24 GHz. The cascode's strap estimates
are read from the top level: the base and emitter straps lie in series with
Lb and Le, and the fitted cascode is referred to its own ground node, which
returns through the feed, return and join estimates (0.78 ohm and 13.3 pH).
That return carries the cell's substrate, divider and cmim currents. The ESD
block is a series RC from rf_in to ground, fitted from its own AC run at the
corner with vcc at the corner's supply. The model takes vcc as ideal, so the
supply decoupling plays no part in it. The mirror and reference, seen
from the junction of Cin and Lb, are a resistance in parallel with a
capacitance. The network is solved by nodal analysis, and scikit-rf converts
it to S-parameters and writes the Touchstone files.

The ``model`` bench fits the model at each corner and compares it with the
transistors.

- The whole amplifier, with the three drawn cells extracted, gives the bias
  point, the S-parameters and the noise figure from 18 to 30 GHz.
- The extracted cascode block, held at that bias by voltage sources, gives its
  three-port Y (b, e and c to ground) at 0.6, 1.0 and 1.4 times the
  amplifier's emitter current and at 1.35, 1.5 and 1.65 V. A least-squares fit
  gives one set of device values at each of these biases. The model
  interpolates them in current and supply, and moves gm with 1/T at a fixed
  current.
- The same block, with its emitter grounded, gives NFmin, Rn and Yopt from
  twelve source impedances at seven frequencies, and the noise scale factors
  are fitted to them.
- The mirror and reference give their admittance at the bias port, and each
  kit capacitor and resistor of the undrawn blocks gives its value from one
  AC run.

The bench prints ``s21_err_db``, the difference of the model's S21 from the
transistors' at 24 GHz, with both S11 and both noise figures beside it. The
fit leaves 0.18 to 0.34 % rms misfit on the block's Y and 2.0 to 3.1 % on the
noise factors. On the macro the bench fits the devices through iselna_core's
pins b, e and c with rf_in, rf_out and bias held at AC ground, and takes the
load's xrc and C1 out of the measured admittance at c, since the model adds
them back. The figures below come from the model row of the release run.

=========  ======  =========  =====  =========  =========  ======  ======  =======
corner     Ic mA   S21 dB     error  S11 dB     S11 dB     NF dB   NF dB   gm over
                   model      dB     model      trans.     model   trans.  Ic/VT
=========  ======  =========  =====  =========  =========  ======  ======  =======
tt         6.20    17.32      0.278  -16.10     -22.51     2.06    2.10    0.67
slow_cold  4.29    16.20      0.174  -13.25     -17.15     1.87    1.90    0.66
slow_hot   6.24    15.05      0.098  -12.96     -16.15     2.91    2.92    0.67
fast_cold  5.65    19.09      0.496  -15.60     -17.84     1.38    1.44    0.69
fast_hot   8.45    18.30      0.404  -18.54     -23.56     2.17    2.21    0.69
=========  ======  =========  =====  =========  =========  ======  ======  =======

The effective gm is 0.66 to 0.69 of Ic/VT. On revision C's cells extracted
alone the error was 0.025 to 0.040 dB. On the macro it is 0.10 to 0.50 dB,
within the 0.5 dB limit by 0.004 dB at fast_cold, and the model reads S21
low at every corner and S11 at 24 GHz several dB high where the match is
deep. The model takes the supply as ideal, puts the tank's decoupling across
the cascode's return and leaves out the load's return estimates and the
mirror's and the reference's return through the macro's vss. Removing the
load's return or the c wire estimate from the circuit moved the error by
under 0.05 dB at fast_cold, so what it still misses was not found. The
spectra, sweeps and yield below (``make records``) are revision C's and were
not rerun on the macro.

.. image:: model_spectra.png

The model's sweeps at 24 GHz (``make records``) show how the amplifier moves
with its bias. At a fixed current the supply changes S21 by at most 0.32 dB
from 1.35 to 1.65 V (slow_hot), through the cascode's Cmu. With the current
proportional to absolute temperature, S21 falls by 0.9 to 1.4 dB from -40 C to
85 C and the noise figure rises by 0.6 to 1.1 dB. Each corner is fitted at its
own temperature, and the model carries gm to another temperature as 1/T at a
fixed current. How well that law holds against the transistors at one
current across the range is not quoted here: the earlier comparison set fits
at two different currents side by side, one outside its fitted span.

.. image:: model_sweeps.png

Yield
~~~~~

The S21 yield at 1.35 V is estimated at each slow and fast corner from the
30-sample mismatch run of the sp bench (``make records``, extracted cells).
A straight line of S21 against Q1's collector current is fitted to the
samples. 20000 samples then draw the current from the run's spread and a
residual from what the current left unexplained. A second estimate takes the
model's own S21 against current in place of the fitted line. The model's
slope is the steeper at every corner, so that estimate is the more
pessimistic of the two.

=========  ===========  ===========  ======  ========  ===============  ==========
corner     slope dB/mA  slope dB/mA  sd Ic   residual  yield, 95 %      worst of
           fitted       model        %       dB        interval         20000 dB
=========  ===========  ===========  ======  ========  ===============  ==========
slow_cold  0.71         0.89         7.0     0.15      99.98 to 100 %   13.44
slow_hot   0.47         0.58         5.7     0.16      99.98 to 100 %   12.79
fast_cold  0.52         0.61         7.9     0.10      99.98 to 100 %   15.95
fast_hot   0.32         0.39         7.0     0.10      99.98 to 100 %   15.48
=========  ===========  ===========  ======  ========  ===============  ==========

Every one of the 20000 samples passes at every corner with either slope, so
the yield is 100 % with an exact (Clopper-Pearson) 95 % interval of 99.98 to
100 %. The worst sample is the lower of the two estimates. The collector
current spreads by 5.7 to 7.9 % (one sigma). With 30 samples a corner the
spreads
themselves are known only to about 13 % of their value, so the interval
states the sampling of the model alone.

.. image:: model_yield.png

Hard macro
----------

Everything but the three inductors and the ESD diodes is drawn as one cell,
iselna_core: the cascode, the mirror and the reference, Cin, the load's C1, C2
and rppd resistors, and the supply decoupling. The inductors are lumped with
Q = 15 in circuits/iselna_inductors.sp, and circuits/iselna.sp joins the
macro, the inductors and the ESD through hand estimates of the wiring that the
extraction leaves out. signoff/iselna.toml lists iselna_core with its layout,
so every row runs on its flat extraction, with the wiring between the cells.
The three cells keep their own configurations, and signoff/iselna_core.toml
judges DRC, LVS, extraction and the LEF of the macro with its own S21 row.

The macro is extracted with capacitance only. With wire resistance, Magic
places every npn13G2 terminal at its net's one node, and Q2's four bases came
out 24 ohm from their decoupling cmims, a path that the drawing does not
have. The mirror's and the reference's wire resistance (0.25 % of the
reference current) is judged in their own configurations (signoff/pending,
``iselna_core_rc``).

Floorplan
~~~~~~~~~

The macro is 343.94 x 83.5 um (28,717 um2), with its lower-left corner at
the origin and a ptap1 ring on vss round its edge (``make layout``,
layout/iselna_core.py).

==================  ===========================  =================================
block               box (um)                     note
==================  ===========================  =================================
Cin                 6.0, 6.0 - 68.4, 68.4        Metal5 plate on rf_in
iselna_cascode      70.0, 3.0 - 144.2, 42.7      b west, e and vss pins south
iselna_mirror       144.2, 3.0 - 171.6, 24.7     west edge against the cascode
xcdec               145.2, 45.0 - 181.2, 81.0    Metal5 plate on the cascode's
                                                 vss plates, 9.1 um away
xcdampa, xcdampb    185.1, 1.2 - 265.1, 82.4     stacked, the supply enters here
iselna_ptat         269.1, 3.0 - 341.9, 64.4     mirrored about y
C1, C2, xrsh        93.6, 68.5 - 107.1, 79.5     at the north edge by rf_out
==================  ===========================  =================================

Q2's collector c runs 40.8 x 2 um on TopMetal1 from the cascode to C1 and
Lc's pin. The load's return (C2, xr2, xrsh and the damping branch) is its own
net, vss_load, which taps nothing to the substrate, since two grounds that
both tap it are one net in the extraction. The tank's decoupling xcdec returns
to the cascode's ground plates through a 28 um wide TopMetal1 sheet over a
Metal5 extension of its plate. On the load's return it met about 64 pH to the
chip's ground, which at 24 GHz cancels its 1.9 pF, and S22 in the chip's
surroundings rose to -3.6 dB (doc/failures.rst).

Pins
~~~~

Every pin is a TopMetal1 label at the macro's edge. The LEF abstract
(build/lef/iselna_core.lef, written by the same script) gives each pin its
rectangles on TopMetal1 and an obstruction over the rest.

=========  =======  =============================  ==========================
pin        edge     box (um)                       use
=========  =======  =============================  ==========================
rf_in      west     0, 35.7 - 1, 38.7              50 ohm input, to the ESD
vss        west     0, 30.7 - 4.4, 33.7 and        ground beside rf_in
                    0, 40.7 - 4.4, 43.7
vcc        west     0, 79.6 - 3, 82.4              ESD's vcc
bias       south    64.0, 0 - 68.3, 3.6            Lb, Cin side
b          south    70.0, 0 - 74.6, 1              Lb, Q1's base
vss        south    93.6, 0 - 99.9, 1              cascode's return
e          south    101.5, 0 - 104.5, 1            Le's top
vss        south    106.2, 0 - 112.5, 1            Le's ground, where the
                                                   chip's ground joins
vss        south    140.0, 0 - 144.0, 2.4          beside vss_load
vss_load   south    145.7, 0 - 152.7, 1            the load's return
vcc        south    185.4, 0 - 189.4, 1            supply
vss        north    86.2, 82.5 - 92.2, 83.5 and    ground beside rf_out
                    98.6, 82.5 - 100.3, 83.5
rf_out     north    94.9, 82.5 - 96.9, 83.5        50 ohm output
c          north    102.0, 82.5 - 104.0, 83.5      Lc, Q2's collector
vcc        north    145.5, 82.5 - 149.5, 83.5      Lc, supply end
=========  =======  =============================  ==========================

Inductor keep-outs
~~~~~~~~~~~~~~~~~~

The inductors are drawn by the integrator, outside the macro, in a keep-out box
at the edge where their pins are. Each box is sized for a square spiral of its
value on TopMetal2 with 6 um turns and 2 um spaces, from the modified Wheeler
formula (K1 = 2.34, K2 = 2.75) for Lb and Lc and Grover's square-loop formula
for Le, with about 6 um of margin. The values are those that the macro was
tuned with (400, 18 and 275 pH); the boxes were sized for the earlier 369, 38
and 307 pH, which they also hold.

=====  =======  =============================  ===============================
coil   edge     box (um)                       spiral
=====  =======  =============================  ===============================
Lb     south    -4.4, -80 - 75.6, 0            2 turns, 68 um outside, 371 pH
Le     south    79.6, -50 - 129.6, 0           1 turn, 32 um outside, 39 pH
Lc     north    101.0, 83.5 - 176.0, 158.5     2 turns, 62 um outside, 313 pH
=====  =======  =============================  ===============================

Delivery cell
~~~~~~~~~~~~~

The delivered GDS is iselna_delivery (build/gds/iselna_delivery.gds, from
``make layout``). It places iselna_core, its no-fill cell iselna_core_nofill
(datatype 23 on every metal, TopMetal2, GatPoly and Activ outside the PCells,
over the macro and the three keep-outs), the kit's diodevdd_2kv and
diodevss_2kv cells at rf_in and the TopMetal1 straps that join the ground
pins. The chip's ground joins at Le's ground pin, so the bar from there to
vss_load carries the load's return alone.

=====================================  ==========  =========
strap                                  length um   width um
=====================================  ==========  =========
rf_in to the ESD pads                  36.1        3.0
ESD vss to the macro                   9.7         3.0
diodevdd ring to vss                   31.0        3.35
diodevdd ring to vss, riser            17.0        3.0
ESD vcc riser                          37.2        3.6
ESD vcc to the macro                   26.7        2.8
diodevss ring to vcc                   26.2        7.72
drops from Le's ground pin, the vss    3.0         6.3, 4.0,
pin beside vss_load and vss_load                   7.0
bar from Le's ground pin               32.7        5.0
bar from the vss pin beside vss_load   7.2         5.0
=====================================  ==========  =========

signoff extracts iselna_core without these, since the kit's Magic tech file
reads datatype 23 as material and signoff extracts no ESD device. The
delivery cell was checked by hand with the kit's decks:

- DRC (the kit's KLayout deck, one thread, main and maximal rules): no
  geometric error; only the global density minimums fail (AFil.g, GFil.g,
  M1.j to M5.j, TM1.c, TM2.c), as for any unfilled block. For the spacing
  beside wide lines, see Layout.
- LVS (the kit's KLayout deck): fails. It reads the project's subcircuit calls
  of kit devices as empty subcircuits, extracts the reference's n-well tie as
  an ntap1 device and needs npn13G2's le and we. With those converted in a
  diagnostic copy the topology matched, with parameter warnings only
  (signoff/pending, ``iselna_delivery_lvs``).
- Fill (the kit's filler script): it fills only inside a seal ring. Inside a
  scratch frame every layer filled outside the no-fill and none landed inside
  it, after a metal no-fill was added over the rf_in strap to the ESD pads.

Cost of the top-level wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same circuit, with the inductors as tuned on the macro, run with each cell
extracted alone (the per-cell configuration, without any wiring between the
cells) and with the macro extracted. The inductors were retuned on the macro
(Lb 369 to 400 pH, Le 38 to 18 pH, Lc 307 to 275 pH, and the tank's damping
resistor from 311 to 272 ohm), so the per-cell column misses rows that the
macro meets.

========================  ======================  ====================
row, worst corner         cells extracted alone   macro extracted
========================  ======================  ====================
S21 at 24 GHz, dB         14.57 (slow_hot)        15.15 (slow_hot)
NF at 24 GHz, dB          2.69 (slow_hot)         2.92 (slow_hot)
S11 23-25 GHz, dB         -7.25 (slow_hot)        -14.48 (fast_cold)
mu 1-60 GHz               0.898 (fast_cold)       1.092 (fast_cold)
Ic/T deviation, %         5.69 (slow_cold)        5.33 (slow_cold)
power at tt, mW           10.06 (tt)              9.97 (tt)
mu 0.1-100 GHz            0.898 (fast_cold)       1.092 (fast_cold)
S22 23-25 GHz, dB         -8.74 (fast_cold)       -10.04 (slow_cold)
S11 22-26 GHz, dB         -6.83 (slow_hot)        -11.97 (fast_cold)
kick decay, dB/ns         -199.30 (slow_hot)      -183.01 (slow_hot)
env. mu 0.1-200 GHz       1.124 (slow_cold)       1.082 (fast_cold)
env. S21, dB              11.46 (slow_hot)        11.16 (slow_hot)
env. S11, dB              -13.94 (slow_hot)       -9.23 (slow_hot)
env. S22, dB              -14.11 (fast_cold)      -14.30 (fast_cold)
env. NF, dB               3.38 (slow_hot)         4.00 (slow_hot)
model S21 error, dB       0.408 (slow_cold)       0.496 (fast_cold)
========================  ======================  ====================

Against the cells alone, the macro's wiring adds about 1 fF at b and 6.4 fF
at c, 27 fF at bias and 43 fF at rf_in (Cin's bottom plate), and the drawn
decoupling return. With the inductors tuned on it, every row of the macro is
met, and the wiring costs 0.26 dB of noise figure at tt (2.10 against
1.84 dB). In a test on the per-cell configuration, 49 fF at bias added
0.21 dB and 37 fF at rf_in 0.14 dB, so most of it is the capacitance at the
input. Both columns come from a whole ``signoff run`` of the same circuit,
the per-cell one in a copy of the tree with the cells listed instead of the
macro. The per-cell column was run on the cells as drawn at commit 6d13a48
and not again. Since then three groups of wires in the cells have moved by
0.02 to 0.03 um, to the spacing beside wide lines (Layout). In the macro's
column that move changed only the kick decay as printed, from -183.12 to
-183.01 dB/ns (release runs at 6d13a48 and 0631121).

Noise match
-----------

The real part of the noise-optimum source impedance of a bipolar stage is
roughly (fT/f) sqrt(2 rb/gm + 1/gm^2). At a fixed collector current, gm is
fixed, while rb falls and the junction capacitances grow with the emitter
length. Ropt therefore falls as emitters are added, and the current density
sets fT and how far NFmin sits above its floor. We fixed the current at 6 mA
and swept the emitter count of bare devices at Vce = 0.6 V, fitting the noise
parameters at 24 GHz from twelve source impedances (``make noise-params``, tt,
schematic).

=========  ==========  ==========  ==========  ==========  ========
emitters   devices     NFmin dB    Ropt ohm    Xopt ohm    Rn ohm
=========  ==========  ==========  ==========  ==========  ========
8          1 x Nx=8    0.911       125.4       106.1       23.6
16         2 x Nx=8    0.805       63.2        69.2        13.5
18         3 x Nx=6    0.795       55.6        63.1        12.2
20         4 x Nx=5    0.789       48.7        58.0        11.2
20         2 x Nx=10   0.793       49.6        58.6        11.4
21         3 x Nx=7    0.789       46.8        56.2        10.9
24         3 x Nx=8    0.788       40.2        50.5        9.9
24         4 x Nx=6    0.787       40.2        50.3        9.8
32         4 x Nx=8    0.794       28.7        39.6        8.0
=========  ==========  ==========  ==========  ==========  ========

Ropt falls almost as the inverse of the emitter count, while NFmin stays
within 0.01 dB from 18 to 32 emitters. Ropt crosses 50 ohm at 20 emitters
with NFmin = 0.79 dB, so Q1 is four Nx=5 instances. The emitter count is thus
the free knob for the real part of Zopt at a given current density, and the
current density sets how low NFmin can go.

The extracted core (Q1, Q2 and the divider) gives NFmin = 0.99 dB,
Ropt = 34.1 ohm and Xopt = 46.7 ohm at tt in the same run (made on the
cascode cell that revision C keeps unchanged), since the straps add
capacitance at b and e (the b trunk to the west port adds 15 fF). Xopt is inductive, and Lb provides that reactance,
while Cin is large and only trims it.

Base resistance in the match
----------------------------

With degeneration, the real part of the impedance looking into Q1's base is
rb + re + wT Le to first order. The base resistance sits in series with the
source, so it adds to the real part that the match must bring to 50 ohm, and
it adds its thermal noise with no gain ahead of it. The model puts numbers on
both at tt (``make records``, its sweeps: the tt fit evaluated at 24 GHz with
rb1 set to zero, its fitted value and twice that). The fitted rb1 is
2.79 ohm.

======================  ======  =======  ======
rb1 in the model        S21 dB  S11 dB   NF dB
======================  ======  =======  ======
0                       16.17   -11.18   1.53
2.79 (fitted)           15.91   -12.29   1.82
5.59 (twice)            15.66   -13.47   2.10
======================  ======  =======  ======

Each ohm of base resistance adds about 0.10 dB of noise figure and takes
0.09 dB of gain, while it brings the input closer to 50 ohm, which is why rb
cannot be traded for Le without paying for it in noise. The fewer the
emitters, the higher rb, which is one reason NFmin rises as the device
shrinks. The base strap's 1.37 ohm (below) adds to rb1 in the same way. The
bias resistor RB (2 kohm) lands at the junction of Cin and Lb, where the
source impedance is near 50 ohm. There it makes 5.4 % of the output noise
power at tt (``make diagnostics``, schematic, since extraction renumbers RB),
about 0.24 dB of noise figure (10 log10 of 1 / (1 - 0.054)). At the base itself it would see a high, reactive
source impedance. A hand estimate puts that at 0.4 to 0.6 dB, and the case was
not simulated.

PTAT bias and gm over temperature
---------------------------------

gm = Ic / VT with VT = kT/q, so a collector current proportional to absolute
temperature holds gm constant. The reference puts VT ln 8 across a 2.8 kohm
rppd, whose TC is only 170 ppm/K, and the mirror scales it by 15 and then by
20 into the core. The replica carries twenty times RB on its base and twenty
times the DC loss of Le and the emitter strap on its emitter, so the
base-current drops of Q1 and the replica cancel whatever the beta (300 to 2600
over the corners). Over 1.35 to
1.65 V and -40 to 85 C, Ic/T stays within 5.16 % of its 27 C, 1.5 V value at
every process corner (bias bench, release run; 4.01 % at tt, 5.16 % at the
slow corners), against a 15 % limit.

The model shows what this buys (``make records``, its sweeps, tt fit). At a
fixed 6.11 mA, gm falls by a third from -40 C to 85 C, since VT rises from
20.1 to 30.9 mV, and S21 falls with it from 17.32 to 14.84 dB. With the
current proportional to T, S21 moves only from 16.49 to 15.43 dB. The
remaining 1.06 dB comes from the device parameters that move with the
current, and the noise figure still rises from 1.42 to 2.19 dB as the noise
sources grow with temperature and current.

.. image:: bias.png

With the PTAT law applied to tt's 6.11 mA at 27 C, the core runs 4.75 mA at
-40 C and 7.29 mA at 85 C. The least Vce of Q1 is 0.437 V (slow process, 1.35 V,
-40 C), inside the 0.4 to 2.0 V range for which the npn13G2 model was fitted.

Start-up
--------

Nothing conducts until the reference starts. A 197 kohm bleed into the replica
node gives the HBTs a current path from the first step of a supply ramp, and
an sg13_hv start-up pulls the PMOS mirror gate until a sense device sees the
loop current. The supply must take at least 10 us to reach its level, and
the reference then settles during the ramp at every corner (startup bench,
10 us ramp). With a faster ramp, or a supply switched on at full level,
xmsense carries the whole rail until the reference starts, which breaks the
specification's 1.32 V limit at 1.65 V (ramps from 1 ms down to 2 ns on the
extracted macro, a sweep that no project bench repeats).
Its output current is not probed directly, because extraction renumbers the
output PMOS and the replica. The startup bench derives it from Q1's
collector current, I(Le) - I(Lb), which the mirror holds at twenty times it
(305.6 uA at tt, startup bench, release run). The block testbench, which
feeds the reference through its own supply and output sources, gives the
reference's own supply current (its two legs and the start-up branch) as
40.7 uA at tt (``make blocks``, reference extracted with wire resistance).

Without the kick the reference starts by itself only slowly, and not at all
at some corners. A planted fault ties xmkick's gate to vss
(tests/faults/kick_gate_on_vss.patch, in the reference's own configuration).
At the end of the startup bench's 40 us the reference then carries 3.8 uA at
tt, 2.5 uA at slow_cold and 4.7 uA at fast_cold against about 300 uA, so the
row gives no figure there and the fault is caught; the hot corners start by
themselves within the run. The design review measured the self-start at
47 us after the ramp at tt and none within 2 ms at slow_cold, so the kick is
what meets the 20 us row.

Blocks
------

================  =====================================================
cell              contents
================  =====================================================
iselna_esd        the kit's diodevdd_2kv from rf_in to vcc and
                  diodevss_2kv from vss to rf_in (schematic)
iselna_match      Cin 5.9 pF cmim, its Metal5 plate on rf_in (in the
                  macro)
iselna_cascode    Q1 and Q2 of four npn13G2 Nx=5 each, rppd divider and
                  two 1.03 pF cmims on vcas over the Q2 pairs (drawn)
iselna_inductors  Lb 400 pH, Le 18 pH and Lc 275 pH, each with Q = 15
                  (schematic, outside the macro)
iselna_load       tank damped by 272 ohm, C1 99 fF and C2 19 fF, 2.6 ohm in
                  series with C2, 510 ohm shunt at rf_out; vcc decoupled
                  by 1.9 pF on the cascode's return, and by 2 x 4.8 pF in
                  series with 10 ohm on vss_load (in the macro)
iselna_mirror     one Nx=1 replica with a 22.2 ohm emitter resistor,
                  twenty RB units on its base, RB of 2 kohm, 197 kohm bleed
                  (drawn)
iselna_ptat       npn13G2 1:8, 2.8 kohm rppd, sg13_lv PMOS mirror with a
                  15:1 output leg in three instances, sg13_hv start-up,
                  1.95 pF cmim from iref to vss (drawn)
================  =====================================================

The inductors and the tank's damping were retuned on the macro's extraction
(Hard macro). Before that, the passives were retuned for revision C with the
ESD in, on the cells extracted alone, at all five corners: a joint search over
Cin, Lb, Le, Lc, the tank's damping, C1, C2 and the shunt for S22 and S11
under -10 dB over their bands with the most S21 at slow_hot
(doc/failures.rst). The cascode adds 24.7 fF at c and 30.6 fF at b
(``signoff extract``).

Layout
------

``make layout`` runs one script a drawn cell (layout/iselna_cascode.py,
iselna_mirror.py, iselna_ptat.py) and then layout/iselna_core.py, which
places them in the macro with its passives, writes its LEF, its no-fill cell
and the delivery cell; layout/drawing.py holds what they share. Every
instance is one PCell of the kit's SG13_dev library. Each cell passes the
kit's DRC and LVS in its own configuration, and so does the macro. The plot
shows the delivery cell with the inductor keep-outs (dotted no-fill
outlines) and the ESD cells at rf_in.

The kit's deck, as signoff runs it, is not relied on for the space beside a
wide line. The rule is 0.22 um on Metal1 beside a line wider than 0.3 um, and
0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, wherever the
parallel run exceeds 1 um (M1.e, M2.e to M5.e). At commit 0631121 a one-off
KLayout script, not in the repository, applied these rules as the kit's
rule table words them. It found no such space in the three cells, the macro
or the delivery cell. On the cells of the commit before, the same script
found nine such spaces (0.20 to 0.235 um) and their nine copies in the
macro, so it does detect them.

.. image:: layout.png

==============  ========  ====================================================
cell            area um2  placement and matching
==============  ========  ====================================================
iselna_cascode  3225      Q1's four Nx=5 in a row with Q2's four directly
                          above on a shared mid strap; base and emitter trees
                          symmetric for the four devices; one cmim over each
                          Q2 pair with its vcas plate over the bases; ptap1
                          ring round the array; divider at the east edge
iselna_mirror   594       replica at the west edge inside its own tie ring;
                          RB in the middle of the twenty-one units, all of one
                          w, l and orientation; emitter rppd strapped over its
                          body; bent bleed along the top
iselna_ptat     4472      1:8 pair as a 3 x 3 common centroid with the unit
                          device in the centre and tie strips on three sides;
                          straight 2 um wide PTAT rppd; mirror halves A B B A;
                          output leg in three rows of ten fingers under Metal4
                          vcc straps; start-up devices apart; the iref
                          filter cmim over the start-up and the two lower
                          output rows
==============  ========  ====================================================

The plot is ``make layout-plot``, from build/gds. Port labels lie on the cell
edges that face the blocks that they join. Revision B's cascode was redrawn
for the macro: its vss pins sit 4 um either side of e on the south edge, a
TopMetal1 bar joins both cmim ground plates along their edges and runs down
to them, the ptap1 ring is strapped at seven points, and the b trunk is
shortened to 28.6 um rather than shielded (a slotted Metal1 shield added
4 fF at b and took away only 2 fF of its substrate capacitance). The leaf
cells gained the ports mid (cascode) and pg, na and sn (reference) at their
edges, so the benches find them in the macro's flat extraction.

==============  ======  ==========  ====================  =====
cell            port    layer       label (um)            edge
==============  ======  ==========  ====================  =====
iselna_cascode  b       TopMetal1   (-8.80, -8.60)        west
iselna_cascode  e       TopMetal1   (23.50, -11.10)       south
iselna_cascode  c       TopMetal1   (23.50, 27.60)        north
iselna_cascode  vcas    TopMetal1   (63.90, 4.30)         east
iselna_cascode  vcc     TopMetal1   (61.90, 22.10)        east
iselna_cascode  vss     TopMetal1   (19.56 and 27.44,     south
                                    -11.10)
iselna_cascode  mid     Metal2      (64.56, 2.15)         east
iselna_mirror   vcas    Metal1      (0.15, 21.23)         west
iselna_mirror   iref    Metal2      (4.87, 0.30)          south
iselna_mirror   bias    Metal3      (18.93, 0.30)         south
iselna_mirror   vss     Metal1      (11.18, 0.30)         south
iselna_mirror   vcc     Metal1      (20.43, 0.25)         south
iselna_ptat     iref    Metal3      (65.91, 46.90)        east
iselna_ptat     vcc     Metal4      (48.80, 55.00)        north
iselna_ptat     vss     Metal1      (-6.30, -5.60)        south
iselna_ptat     pg      Metal2      (30.60, 55.30)        north
iselna_ptat     na      Metal2      (-6.48, 34.50)        west
iselna_ptat     sn      Metal3      (25.35, -5.85)        south
==============  ======  ==========  ====================  =====

The mirror's vcc port is unused inside the cell, since the bleed is taken
from vcas.

No-fill, antenna and density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fill over the cascode would load its RF nets, and each 10 fF at c costs about
0.8 dB of S21 at slow_hot. The no-fill (datatype 23 on GatPoly, every metal
and TopMetal2, and on Activ outside the PCells) covers the whole cascode cell,
its array, straps, mid, c and both cmims. It is drawn as the cell
iselna_cascode_nofill, which lies over iselna_cascode at the same origin,
rather than inside the signed-off cell. Magic reads datatype 23 as an
obstruction, and with the blockage inside the cell signoff's extraction gave
c 6.0 fF against 24.6 fF, so every RF row would have been judged on
optimistic parasitics (signoff/pending holds the row). The cause is the
kit's Magic tech file, which reads each datatype-23 layer into an
obstruction type on the metal's plane. ``make layout`` checks that the
blockage covers the cell on every metal and keeps Activ off the PCells. No
delivery cell places the two together yet, so an integrator must merge
them.

signoff runs neither the kit's antenna deck nor its density deck. ``make
decks`` runs both on each cell with one thread (run on revision C's cells).
The antenna deck finds no violation in any cell. The density deck flags the
layers below their minimum, as in any block without fill, and chip-level
fill settles that outside the no-fill.

=========  =====  =======  ======  ======  ======  ======  ======  =========
cell       Activ  GatPoly  Metal1  Metal2  Metal3  Metal4  Metal5  TopMetal1
=========  =====  =======  ======  ======  ======  ======  ======  =========
cascode    10.1   0.1      11.5    21.5    8.5     8.5     55.0    54.4
mirror     7.0    2.9      10.5    7.3     3.3     0       0       0
reference  44.9   37.5     12.2    7.2     4.2     13.8    31.6    29.1
=========  =====  =======  ======  ======  ======  ======  ======  =========

Densities are in percent of each cell's area (``make decks``, revision C's
cells; not rerun on the redrawn cascode).
The cascode's Metal5 and TopMetal1 are the cmim plates and the vss straps,
and the reference's are the iref filter cmim. The density deck flags M1.j to
M4.j and TM2.c in every cell, M5.j in the mirror and the reference, TM1.c in
the mirror, and Activ and GatPoly fill (AFil.g, GFil.g) in the cascode and
the mirror. The cascode's Metal5 and TopMetal1 and the reference's
TopMetal1 pass.

Strap estimates
~~~~~~~~~~~~~~~

Extraction gives the npn13G2's wires no resistance and no wire any
inductance. The cascode's straps were estimated by hand from the drawn
geometry, with the sheet resistances and via resistances of the kit's tech
LEF (0.135 ohm/sq on Metal1, 0.103 on Metal2 to Metal5, 0.021 on TopMetal1,
20 ohm a Via1 to Via4 cut and 4 ohm a TopVia1 cut) and the partial
self-inductance of flat bars. The LEF's via figures are about twice Magic's
typical ones, so the resistances are on the high side. The working is beside
the elements in circuits/iselna.sp, which places them at the macro's pins,
so every bench of the whole amplifier carries them. The macro's own wires
and the delivery cell's straps are estimated the same way.

==============================================  =========  =======
path                                            R (ohm)    L (pH)
==============================================  =========  =======
Q1 base strap and the macro's b wire            1.62       22.7
Q1 emitter strap and the macro's e wire         0.41       7.4
one Q2 base feed, base bar to vcas plate        2.7        1.4
cmim plates to the vss pins beside e            0.09       6.0
vss pins to Le's ground pin                     0.02       1.6
macro's c wire, in series with Lc               (extr.)    28
load's return bus inside the macro              (extr.)    40
delivery bar, vss_load to Le's ground pin       0.17       24
==============================================  =========  =======

Every Q2 base is decoupled under its own cmim plate through five short via
stacks, so the feeds are equal and there is no ladder of feeds to place. The
bases and the cmims' vcas plates are one net in the extraction, so the feeds
have no node of their own, and they are left out (their cost on the Q2 bases
alone was 0.11 dB of S21 at slow_hot, doc/failures.rst).

Current density
~~~~~~~~~~~~~~~

Every strap and via array that carries bias current was sized from its
current at fast_hot and 1.65 V, where the PTAT current and the rail are both
highest, against the kit's DC limits (tech LEF: Metal1 1 mA/um, Metal2 to
Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to Via4 0.4 mA a cut, TopVia1
1.4 mA a cut). The layout script records each one with its current and
refuses any that uses more than 80 % of its limit. The table is written by
``make straps-table`` from those records. Q1's 8.4 mA comes from the sp
bench's operating point at fast_hot (8.32 mA with the strap estimates,
release run), the reference's 0.40 mA from block_ptat at fast_hot, and the mirror's from the
bias bench at fast_hot. The base and divider currents are bounds rather than
measurements. The c riser to TopMetal1 is sized for 10 mA.

.. include:: straps.rst

Corner crossings
----------------

Outside CI, the block testbenches ran at crossings that the locked corners do
not reach, with the three drawn cells extracted (``signoff sim
signoff/iselna.toml BENCH --corner CORNER --at vdd=V``). These runs were made
on revision B and not repeated on revision C, whose drawn cells differ only
by the reference's iref cmim and whose block testbenches do not hold the
undrawn passives. Nothing stopped working and no row was missed.

================================  =============================================
case                              result
================================  =============================================
block_core, slow_cold at 1.65 V   6.28 mA, S21 15.5 dB, S11 at 24 GHz -13.2 dB,
                                  mu 1.129
block_core, fast_hot at 1.35 V    6.16 mA, S21 15.0 dB, S11 at 24 GHz -12.4 dB,
                                  mu 1.168
block_mirror, same two cases      Ic/T error of the mirror alone 4.91 and
                                  2.96 %
block_ptat, same two cases        212 and 394 uA, settled during the ramp
================================  =============================================

The block_core and block_mirror cases run on an ideal bias current rather than
the reference. The two hand-mixed corners of the schematic review (process
against res and cap) were not rerun on the extracted cells.

Application notes
-----------------

Mirror placement
~~~~~~~~~~~~~~~~

The mirror cell must be placed against the cascode cell, with its west edge
(the replica and its vcas port) facing the cascode's east edge, where vcas
leaves. Q1's current rises 1.35 %/K above the replica's (schematic runs of the
first circuit's review), so each kelvin of gradient between them moves the
core current by that much. On the schematic the replica runs 0.11 K hotter
than Q1 at tt (``make diagnostics``), and the replica's emitter resistor trims
that.

Power over corners
~~~~~~~~~~~~~~~~~~

The startup bench gives the supply power after start-up at every corner
(revision C's cells extracted alone, its release run; the macro's is
9.97 mW at tt), and the supply current is that power over the rail. The row holds the power at typical only.

=========  ==================  ==================
corner     own rail            1.65 V
=========  ==================  ==================
tt         9.84 mW, 6.56 mA    11.01 mW, 6.67 mA
slow_cold  6.16 mW, 4.56 mA    7.85 mW, 4.76 mA
slow_hot   8.94 mW, 6.62 mA    11.22 mW, 6.80 mA
fast_cold  9.86 mW, 5.97 mA    9.86 mW, 5.97 mA
fast_hot   14.68 mW, 8.90 mA   14.68 mW, 8.90 mA
=========  ==================  ==================

The most is 14.68 mW (8.90 mA) at fast_hot and 1.65 V, where the PTAT current
and the rail are both highest. A supply budget must allow for it. The fast
corners run at 1.65 V, so their two columns are one run.

Linearity
~~~~~~~~~

The two-tone intercept at tt is the iip3 row (``make iip3``). The run starts
from the operating point, which must put Q1 between 3 and 10 mA, and two tones
at 24.0 and 24.1 GHz come on at 10 ns, first at -36 dBm and then at -30 dBm
per tone, each read over the last two beat periods of its 30 ns. The post
prints the intercept at -30 dBm, the IM3 slope between the two levels and the
margin of IM3 over an empty bin, and refuses the figure when the slope lies
outside 2.5 to 3.5 dB/dB or the margin is under 10 dB. The time steps are
fixed at 1 ps, because steps chosen by the truncation error follow the beat
envelope and put their error on the IM3 bins (up to 4 dB at -36 dBm). The
first core's bench stepped the tones after a 1 us supply ramp and 7 us of
settling, which on the extracted cells with wire resistance did not finish in
30 minutes at these tolerances.

The intercept follows the slope-3 convention: the fundamental (1 dB/dB) and
the stronger IM3 product (3 dB/dB) are extrapolated from the -30 dBm level to
where they meet. The post prints beside it the intercept with the IM3 product
on its own measured slope between the two levels.

========================  ===============  ==================================
figure                    tt, extracted    run
========================  ===============  ==================================
IIP3 at -30 dBm per tone  -2.06 dBm        iip3 bench, release run
IIP3 at -36 dBm per tone  -2.08 dBm        ``make iip3``
IIP3, free slope          -2.62 dBm        ``make iip3``
IM3 slope                 2.99 dB/dB       ``make iip3``
IM3 over the empty bin    19.5 dB          ``make iip3``
run length                275,310 points   ``make iip3``
========================  ===============  ==================================

The intercept is about 0.9 dB below revision B's -1.13 dBm, since revision C
has about 1 dB more gain ahead of the same output swing. Near -24 dBm per
tone the first core's products were no longer third order (slopes of 3.46
and 3.55 dB/dB from -30 to -24 dBm, refused by the post), so the figure is
taken at -30 dBm. That level pair was not rerun on revision C.

The input 1 dB compression point comes from one transient in which a 24 GHz
tone steps from -30 to -12.5 dBm after the bias has settled (``make p1db``,
extracted cells).

=========  ==============  ===========  ============  ===========
corner     small-signal    input P1dB   output P1dB   Q1 current
           gain
=========  ==============  ===========  ============  ===========
tt         15.79 dB        -12.55 dBm   2.24 dBm      6.11 mA
slow_cold  14.66 dB        -13.12 dBm   0.54 dBm      4.24 mA
=========  ==============  ===========  ============  ===========

Compression is set at the output, where Q2's collector sits only 8 to 24 mV
above its base (vcas = 0.98 vcc) and leaves little room for the swing. With
about 1 dB more gain than revision B, the input P1dB fell by 0.6 dB at tt
and 1.1 dB at slow_cold, and the output P1dB rose by 0.5 dB at tt. Q2 was not
probed in these runs. Near saturation Q2 stops the transient on a time step
too small, so the bench integrates with gear at the default reltol; at tt
it stopped in a -12 dBm level, so the levels end at -12.5 dBm, where the gain
has fallen 1.01 dB at tt and 1.11 dB at slow_cold. The tt figure therefore
lies at the top of the stepped range. A receiver that must survive a strong
interferer at its input needs its own limiter ahead of Iselna.

Supply rejection
~~~~~~~~~~~~~~~~

``make ripple`` puts a small ripple on vcc at tt and slow_cold. An AC run gives
the ripple's amplitude at rf_out, and a transient with a -30 dBm tone and 5 mV
of ripple gives the amplitude and phase modulation of the 24 GHz gain from the
sidebands (extracted cells). That transient starts from the operating point,
with the ripple on at once and the tone 80 ns later, against a quiet copy of
the amplifier whose sidebands show the simulator's floor (24.6 to 24.9 dB
under the rippled copy's). The ripple source drives the vcc port itself, so
the on-chip decoupling filters none of it; behind a bond wire it would (not
run).

=========================================  ================  ================
figure                                     tt                slow_cold
=========================================  ================  ================
rf_out over ripple, 1 MHz                  -90.9 dB          -90.0 dB
rf_out over ripple, 10 MHz                 -70.9 dB          -70.0 dB
rf_out over ripple, 100 MHz                -50.9 dB          -50.0 dB
rf_out over ripple, 1 GHz                  -30.9 dB          -30.0 dB
gain against supply, static                1.05 dB/V         1.80 dB/V
gain modulation, 100 MHz / 1 GHz ripple    1.45 / 0.71 dB/V  2.27 / 0.95 dB/V
phase modulation, 100 MHz / 1 GHz ripple   7.4 / 7.0 deg/V   10.4 / 6.6 deg/V
sidebands of 5 mV ripple, 100 MHz / 1 GHz  -65.0 / -67.3     -61.8 / -66.4
                                           dBc               dBc
=========================================  ================  ================

The ripple at rf_out rises 20 dB a decade, as from a high-pass path, and lies
about 2 dB above revision B's (-32.7 dB at 1 GHz at tt). The gain modulation at 100 MHz is about 1.4
times the static figure at tt and at 1 GHz about 0.7 times it. Since 5 mV of
ripple puts sidebands at -62 to -67 dBc, the supply must be decoupled to the
level that the receiver can accept.

What is not drawn
~~~~~~~~~~~~~~~~~

Pads, the three inductors (Lb, Le and Lc), the ESD and the top level are not
drawn, and neither are the match, degeneration and load blocks with the
supply decoupling. Every figure here takes the inductors as lumped elements
with Q = 15 at 24 GHz, and the cmim, rppd and ESD diodes of the undrawn blocks
from the kit's models. The pad, the wiring and the chip's ground and supply
feed are the environment bench's allowance (In the chip), not drawn
elements. The strap estimates above give the resistance and inductance that
extraction leaves out of the drawn cells; the decoupling's and the ESD's
own wiring have no estimate yet, since they are drawn with the hard macro.
