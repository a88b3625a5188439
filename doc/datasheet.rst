Iselna datasheet
================

Iselna is a 24 GHz low-noise amplifier for IHP SG13G2. An npn13G2 cascode with
inductive emitter degeneration is matched to 50 ohm for noise and power at the
same time, and a PTAT reference biases it through a replica mirror. It runs
from 1.35 to 1.65 V over -40 to 85 C and drives a 50 ohm mixer input.

The cascode pair, the bias mirror and the reference are drawn. Unless another
run is named, every figure here comes from the release run
(``signoff run --release signoff/iselna.toml``) that the README names, at the
five locked corners, with those three cells simulated from their extracted
layouts and the undrawn passives (input match, emitter inductor, load) from
their schematics. Figures named as the model's come from the Python model
fitted at the same corners.
The mirror and the reference are extracted with wire resistance, the cascode
with capacitance only (Magic writes no resistor for a cell of npn13G2 alone).
The cascode's strap resistance and inductance are estimated by hand below and
placed at its ports in circuits/iselna.sp, so every bench carries them.

Ports
-----

======  ======  =====================================================
port    kind    function
======  ======  =====================================================
rf_in   input   50 ohm RF input, DC-blocked by Cin inside iselna_match
rf_out  output  50 ohm output, DC-blocked by C1 inside iselna_load
vcc     supply  1.35 to 1.65 V
vss     ground  substrate and return
======  ======  =====================================================

Performance
-----------

=================================  ===========  ==========  ===============
quantity (extracted)               typical      worst       limit
=================================  ===========  ==========  ===============
S21 at 24 GHz                      14.88 dB     13.00 dB    at least 11 dB
noise figure at 24 GHz             1.68 dB      2.49 dB     at most 4.5 dB
worst S11, 23 to 25 GHz            -12.45 dB    -10.86 dB   at most -7 dB
least mu, 1 to 60 GHz              1.112        1.101       above 1
least mu, 0.1 to 100 GHz (own)     1.063        1.060       above 1
worst S22, 23 to 25 GHz (own)      -15.31 dB    -10.52 dB   at most -10 dB
worst S11, 22 to 26 GHz (own)      -11.91 dB    -10.51 dB   at most -10 dB
kick decay (own)                   -258.6       -252.3      at most -20
                                   dB/ns        dB/ns       dB/ns
IIP3 at -30 dBm per tone           -1.13 dBm                at least -10 dBm
input P1dB (tt and slow_cold)      -11.98 dBm   -12.07 dBm
supply power, 1.5 V, 27 C          9.62 mW                  at most 13 mW
core current, 1.5 V, 27 C          5.97 mA
model S21 against transistors      0.042 dB     0.054 dB    at most 0.5 dB
=================================  ===========  ==========  ===============

Rows marked (own) are the project's own, in signoff/iselna.rows.toml, and
gate like the specification's. The worst figures are at slow_hot (ss,
1.35 V, 85 C), where the sagged rail and the hot HBTs cost about 2 dB of
gain, except the wide S11 (fast_cold) and the least wide mu (slow_cold).
Over 30 mismatch samples at each slow and fast corner, S21 stays at 12.48 dB
or more (slow_hot, 1.35 V). The same samples put S22 from 23 to 25 GHz as
high as -8.76 dB (fast_cold at 1.35 V) and S11 from 22 to 26 GHz as high as
-9.76 dB (slow_hot), so those two hold their -10 dB only for the nominal
devices (``make records``, its mismatch step). The damped output tank costs
about 2.5 dB of S21 against a lightly loaded one, which is the price of S22
under -10 dB at every corner.

The corners are tt (1.5 V, 27 C), slow_cold and slow_hot (ss with the wcs
resistor, capacitor and HBT models, 1.35 V, -40 C and 85 C), and fast_cold and
fast_hot (ff with the bcs models, 1.65 V, -40 C and 85 C). The table below is
written by ``make tables`` from the values.csv of the whole run that the
README names.

.. include:: corners.rst

=========  =========  =========  =========  =========  ========  =======
corner     S21 dB     S21 dB     S21 dB     S22 dB     NF dB     mu, 0.1
           23 GHz     24 GHz     25 GHz     24 GHz     24 GHz    to 100
=========  =========  =========  =========  =========  ========  =======
tt         15.10      14.88      14.39      -26.8      1.68      1.063
slow_cold  14.32      13.89      13.25      -16.2      1.57      1.060
slow_hot   13.51      13.00      12.31      -15.0      2.49      1.066
fast_cold  16.06      16.18      15.99      -17.1      1.07      1.066
fast_hot   15.58      15.64      15.38      -19.2      1.70      1.069
=========  =========  =========  =========  =========  ========  =======

The band is flat within 0.7 dB from 23 to 25 GHz at tt and within 1.2 dB at
slow_hot, where the tank peaks low. The least mu from 0.1 to 100 GHz lies at
100 GHz at every corner, and the least from 1 to 60 GHz at 60 GHz. The kick
bench sees the slowest ringing at 21.4 to 23.3 GHz, the output tank, decaying
by 252 to 282 dB/ns.

.. image:: sparams.png

The band from 18 to 30 GHz at the five corners comes from ``make touchstone``,
which writes one Touchstone file a corner from the sp bench on the extracted
cells, with the two-port noise parameters from the noise_band bench (NFmin,
Gamma opt and Rn / 50 from 18 to 30 GHz, fitted at each frequency from
``.noise`` at nine source impedances and referred to a 290 K source). The
typical one is doc/iselna_tt.s2p.

.. image:: sparams_corners.png

Supply power over the corners is given in the application notes.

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
returns through the feed and return estimates (0.71 ohm and 5 pH). That
return carries the cell's substrate, divider and cmim currents and moves S11
by 2 dB at fast_cold. The mirror and reference, seen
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
fit leaves 0.2 to 0.3 % rms misfit on the block's Y and 2.0 to 3.1 % on the
noise factors. The figures below come from ``make records`` (its
``model-fits`` step), run on the extracted cells at the five corners.

=========  ======  =========  =====  =========  =========  ======  ======  =======
corner     Ic mA   S21 dB     error  S11 dB     S11 dB     NF dB   NF dB   gm over
                   model      dB     model      trans.     model   trans.  Ic/VT
=========  ======  =========  =====  =========  =========  ======  ======  =======
tt         5.97    14.83      0.042  -12.85     -12.83     1.68    1.68    0.68
slow_cold  4.14    13.86      0.025  -11.43     -11.48     1.57    1.57    0.66
slow_hot   6.09    12.97      0.026  -11.02     -11.11     2.51    2.49    0.67
fast_cold  5.35    16.13      0.051  -12.38     -12.21     1.06    1.07    0.70
fast_hot   8.08    15.58      0.054  -13.46     -13.31     1.70    1.70    0.69
=========  ======  =========  =====  =========  =========  ======  ======  =======

The effective gm is 0.66 to 0.70 of Ic/VT. A model that took gm = Ic/VT would
read S21 several tenths of a dB high, and the fitted value keeps the error
under 0.06 dB at every corner against the 0.5 dB limit. Over 18 to 30 GHz the
same fits stay within 0.16 dB of the transistors' S21 and within 0.08 dB of
their noise figure, which the model reads low below 21 GHz.

.. image:: model_spectra.png

The model's sweeps at 24 GHz (``make records``) show how the amplifier moves
with its bias. At a fixed current the supply changes S21 by at most 0.31 dB
from 1.35 to 1.65 V (slow_hot), through the cascode's Cmu. With the current
proportional to absolute temperature, S21 falls by 0.7 to 1.1 dB from -40 C to
85 C and the noise figure rises by 0.6 to 1.1 dB. Fitted at slow_cold and
carried to 85 C, the model gives 12.72 dB and 2.65 dB at 6.36 mA, against
12.97 dB and 2.51 dB fitted at slow_hot at 6.09 mA, so the temperature law
holds to about 0.25 dB over the whole range.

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
slow_cold  0.63         0.73         10.5    0.17      99.98 to 100 %   11.95
slow_hot   0.41         0.49         8.4     0.18      99.98 to 100 %   11.56
fast_cold  0.41         0.48         11.6    0.10      99.98 to 100 %   14.11
fast_hot   0.26         0.32         10.4    0.10      99.98 to 100 %   13.84
=========  ===========  ===========  ======  ========  ===============  ==========

Every one of the 20000 samples passes at every corner with either slope, so
the yield is 100 % with an exact (Clopper-Pearson) 95 % interval of 99.98 to
100 %. The worst sample is the lower of the two estimates. The collector
current spreads by 8 to 12 % (one sigma), more than with the first core's two
replica instances, because the replica is now one npn13G2 with its own 10 %
area sigma. With 30 samples a corner the spreads
themselves are known only to about 13 % of their value, so the interval
states the sampling of the model alone.

.. image:: model_yield.png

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
Ropt = 34.1 ohm and Xopt = 46.7 ohm at tt in the same run, since the straps add
capacitance at b and e (the b trunk to the west port adds 15 fF). Xopt is inductive, and Lb provides that reactance,
while Cin is large and only trims it.

Base resistance in the match
----------------------------

With degeneration, the real part of the impedance looking into Q1's base is
rb + re + wT Le to first order. The base resistance sits in series with the
source, so it adds to the real part that the match must bring to 50 ohm, and
it adds its thermal noise with no gain ahead of it. The model puts numbers on
both at tt (the tt fit of ``make records``, evaluated at 24 GHz with rb1 set
to zero, its fitted value and twice that). The fitted rb1 is 2.82 ohm.

======================  ======  =======  ======
rb1 in the model        S21 dB  S11 dB   NF dB
======================  ======  =======  ======
0                       15.03   -11.92   1.43
2.82 (fitted)           14.83   -12.85   1.68
5.63 (twice)            14.64   -13.82   1.92
======================  ======  =======  ======

Each ohm of base resistance adds about 0.09 dB of noise figure and takes
0.07 dB of gain, while it brings the input closer to 50 ohm, which is why rb
cannot be traded for Le without paying for it in noise. The fewer the
emitters, the higher rb, which is one reason NFmin rises as the device
shrinks. The base strap's 1.37 ohm (below) adds to rb1 in the same way. The
bias resistor RB (2 kohm) lands at the junction of Cin and Lb, where the
source impedance is near 50 ohm. There it makes 6.0 % of the output noise
power at tt (``make diagnostics``, schematic, since extraction renumbers RB),
about 0.1 dB of noise figure. At the base itself it would see a high, reactive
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
1.65 V and -40 to 85 C, Ic/T stays within 2.97 % of its 27 C, 1.5 V value at
every process corner (bias bench), against a 15 % limit.

The model shows what this buys (tt fit of ``make records``). At a fixed
5.97 mA, gm would fall by a third from -40 C to 85 C and S21 with it, from
15.98 to 13.94 dB. With the current proportional to T, S21 moves only from
15.30 to 14.45 dB. The remaining 0.85 dB comes from the device parameters
that move with the current, and the noise figure still rises from 1.29 to
2.04 dB as the noise sources grow with temperature and current.

.. image:: bias.png

At tt and 1.5 V the core runs 4.63 mA at -40 C and 7.12 mA at 85 C (the
model's PTAT sweep). The least Vce of Q1 is 0.437 V (slow process, 1.35 V,
-40 C), inside the 0.4 to 2.0 V range for which the npn13G2 model was fitted.

Start-up
--------

Nothing conducts until the reference starts. A 197 kohm bleed into the replica
node gives the HBTs a current path from the first step of a supply ramp, and
an sg13_hv start-up pulls the PMOS mirror gate until a sense device sees the
loop current. The reference settles during the 10 us ramp at every corner.
Its output current is not probed directly, because extraction renumbers the
output PMOS and the replica. The startup bench derives it from Q1's
collector current, I(Le) - I(Lb), which the mirror holds at twenty times it
(298.3 uA at tt, startup bench). The block testbench, which feeds the reference through its
own supply and output sources, gives the reference's own supply current (its
two legs and the start-up branch) as 40.7 uA at tt (reference extracted with
wire resistance).

Blocks
------

================  =====================================================
cell              contents
================  =====================================================
iselna_match      Cin 2.41 pF cmim, Lb 291 pH (Q = 15), bias port between
iselna_cascode    Q1 and Q2 of four npn13G2 Nx=5 each, rppd divider and
                  two 1.03 pF cmims on vcas over the Q2 pairs
iselna_degen      Le 62 pH (Q = 15)
iselna_load       Lc 327 pH (Q = 15) damped by 386 ohm, C1 80 fF and
                  C2 15 fF, 2.6 ohm in series with C2, 622 ohm shunt at
                  rf_out
iselna_mirror     one Nx=1 replica with a 22.2 ohm emitter resistor,
                  twenty RB units on its base, RB of 2 kohm, 197 kohm bleed
iselna_ptat       npn13G2 1:8, 2.8 kohm rppd, sg13_lv PMOS mirror with a
                  15:1 output leg in three instances, sg13_hv start-up
================  =====================================================

The passives were tuned on the redrawn cascode with the strap estimates in,
at all five corners, for S22 and S11 under -10 dB over their bands with the
most S21 at slow_hot. The redrawn cascode adds 24.7 fF at c and 30.6 fF at b
(``signoff extract``), against 12.7 and 15.2 fF for the first core.

Layout
------

One script, ``layout/iselna_layout.py`` (``make layout``), draws the three
cells from the kit's SG13_dev PCells, one PCell for each schematic instance.
Pads, inductors and ESD are not drawn, and neither is the top level. Each
cell passes the kit's DRC and LVS in its own configuration.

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
                          vcc straps; start-up devices apart
==============  ========  ====================================================

The plot (``make layout-plot``, from build/gds) places the mirror with its
west edge facing the cascode's east edge, as the floorplan needs, and the
reference below. The dotted outline over the cascode is its no-fill cell.
Port labels lie on the cell edges that face the blocks that they join.

==============  ======  ==========  ====================  =====
cell            port    layer       label (um)            edge
==============  ======  ==========  ====================  =====
iselna_cascode  b       TopMetal1   (-15.70, -9.10)       west
iselna_cascode  e       TopMetal1   (23.50, -11.10)       south
iselna_cascode  c       TopMetal1   (23.50, 27.60)        north
iselna_cascode  vcas    TopMetal1   (63.90, 4.30)         east
iselna_cascode  vcc     TopMetal1   (61.90, 22.10)        east
iselna_cascode  vss     TopMetal1   (-6.67 and 53.68,     south
                                    -11.10)
iselna_mirror   vcas    Metal1      (0.15, 21.23)         west
iselna_mirror   iref    Metal2      (4.87, 0.30)          south
iselna_mirror   bias    Metal3      (18.93, 0.30)         south
iselna_mirror   vss     Metal1      (11.18, 0.30)         south
iselna_mirror   vcc     Metal1      (20.43, 0.25)         south
iselna_ptat     iref    Metal3      (65.91, 46.90)        east
iselna_ptat     vcc     Metal4      (48.80, 55.00)        north
iselna_ptat     vss     Metal1      (-6.30, -5.60)        south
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
optimistic parasitics (signoff/pending holds the row). ``make layout``
checks that the blockage covers the cell on every metal and keeps Activ off
the PCells. An integrator must merge the two cells.

signoff runs neither the kit's antenna deck nor its density deck. ``make
decks`` runs both on each cell with one thread. The antenna deck finds no
violation in any cell. Every layer of every cell is below its density
minimum, as any block without fill is, and chip-level fill settles that
outside the no-fill.

=========  =====  =======  ======  ======  ======  ======  ======  =========
cell       Activ  GatPoly  Metal1  Metal2  Metal3  Metal4  Metal5  TopMetal1
=========  =====  =======  ======  ======  ======  ======  ======  =========
cascode    10.1   0.1      11.5    21.5    8.5     8.5     55.0    54.4
mirror     7.0    2.9      10.5    7.3     3.3     0       0       0
reference  44.9   37.5     12.2    6.2     3.1     12.1    0       0
=========  =====  =======  ======  ======  ======  ======  ======  =========

Densities are in percent of each cell's area (``make decks``).
The cascode's Metal5 and TopMetal1 are the cmim plates and the vss straps.
The density deck flags the metal minimum rules (M1.j to
M5.j, TM1.c, TM2.c) in every cell, and Activ and GatPoly fill (AFil.g,
GFil.g) in the cascode and the mirror.

Strap estimates
~~~~~~~~~~~~~~~

Extraction gives the npn13G2's wires no resistance and no wire any
inductance. The cascode's straps were estimated by hand from the drawn
geometry, with the sheet resistances and via resistances of the kit's tech
LEF (0.135 ohm/sq on Metal1, 0.103 on Metal2 to Metal5, 0.021 on TopMetal1,
20 ohm a Via1 to Via4 cut and 4 ohm a TopVia1 cut) and the partial
self-inductance of flat bars. The LEF's via figures are about twice Magic's
typical ones, so the resistances are on the high side. The working is beside
the elements in circuits/iselna.sp, which places them at the cascode's ports,
so every bench of the whole amplifier carries them.

=========================================  =========  =======
path                                       R (ohm)    L (pH)
=========================================  =========  =======
Q1 base strap, b port to four bases        1.37       27
Q1 emitter strap, four emitters to e       0.41       6.7
one Q2 base feed, base bar to vcas plate   2.7        1.4
four Q2 base feeds together                0.67       0.36
cmim plates to the vss labels              0.04       4.6
=========================================  =========  =======

Most of the base strap is the 37 um trunk to the west port, which faces the
input match. Its 27 pH is part of the base inductance that Lb completes, and
Lb was tuned with it in place. Every Q2 base is decoupled under its own cmim
plate through five short via stacks, so the feeds are equal and there is no
ladder of feeds to place. Since the bases and the cmims are one net in the
extraction, the feeds sit in series with the cell's return.

Current density
~~~~~~~~~~~~~~~

Every strap and via array that carries bias current was sized from its
current at fast_hot and 1.65 V, where the PTAT current and the rail are both
highest, against the kit's DC limits (tech LEF: Metal1 1 mA/um, Metal2 to
Metal5 2 mA/um, TopMetal1 15 mA/um, Via1 to Via4 0.4 mA a cut, TopVia1
1.4 mA a cut). The layout script records each one with its current and
refuses any that uses more than 80 % of its limit. The table is written by
``make straps-table`` from those records. Q1's 8.2 mA comes from the sp
bench's operating point at fast_hot (8.08 mA with the strap estimates), the
reference's 0.40 mA from block_ptat at fast_hot, and the mirror's from the
bias bench at fast_hot. The base and divider currents are bounds rather than
measurements. The c riser to TopMetal1 is sized for 10 mA.

.. include:: straps.rst

Corner crossings
----------------

Outside CI, the block testbenches ran at crossings that the locked corners do
not reach, with the three drawn cells extracted (revision B) (``signoff sim
signoff/iselna.toml BENCH --corner CORNER --at vdd=V``). Nothing stopped
working and no row was missed.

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
core current by that much. On the schematic the replica runs 0.19 K hotter
than Q1 at tt (``make diagnostics``), and the replica's emitter resistor trims
that.

Return inductance of the cascode's ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cascode cell's ground must reach the ground that Le returns to through a
short, wide path. ``make stability`` sweeps an inductance in series with the
cell's vss, in place of the 4.6 pH estimate of its own straps, with the Q2
feed estimates in, and finds the least mu from 0.1 to 200 GHz (extracted
cells, 0.1 GHz steps).

==========  =====  =====  =====  =====  =====  =====  =====
return pH   0      10     15     20     25     30     40
==========  =====  =====  =====  =====  =====  =====  =====
fast_cold   1.039  1.043  1.003  0.959  0.910  0.855  0.538
slow_hot    1.050  1.054  1.032  1.007  0.980  0.950  0.879
==========  =====  =====  =====  =====  =====  =====  =====

mu stays above 1 up to 15 pH at fast_cold and 20 pH at slow_hot. The first
failure lies between 54 and 62 GHz, above the band, and beyond 35 pH it moves
into the band (near 26 GHz). Since the cell's own straps take 4.6 pH of the
15 pH, the connection from the two vss labels to the ground that Le returns
to must stay below about 10 pH, which a TopMetal2 ground plane under the
labels gives. The aim was 50 pH. Halving the cmims or damping vcas did not
move the limit, because the HBTs' own substrate coupling returns through the
same inductance (doc/failures.rst).

Power over corners
~~~~~~~~~~~~~~~~~~

The startup bench gives the supply power after start-up at every corner
(extracted cells, the whole run that the README names). The row holds it at
typical only.

=========  =========  =========
corner     own rail   1.65 V
=========  =========  =========
tt         9.62 mW    10.76 mW
slow_cold  6.03 mW    7.68 mW
slow_hot   8.83 mW    11.07 mW
fast_cold  9.52 mW    9.52 mW
fast_hot   14.28 mW   14.28 mW
=========  =========  =========

The most is 14.28 mW at fast_hot and 1.65 V, where the PTAT current and the
rail are both highest. A supply budget must allow for it.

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
IIP3 at -30 dBm per tone  -1.13 dBm        iip3 bench, release run
IIP3 at -36 dBm per tone  -1.07 dBm        iip3 bench, release run
IIP3, free slope          -1.55 dBm        iip3 bench, release run
IM3 slope                 3.02 dB/dB       iip3 bench, release run
IM3 over the empty bin    14.7 dB          iip3 bench, release run
run length                275,368 points   iip3 bench, 5 minutes
========================  ===============  ==================================

The intercept is about 1.9 dB above the first core's -3.01 dBm, since the
damped tank gives 3 dB less gain ahead of the same output swing. The margin
over the empty bins is 14.7 dB against 46.9 dB in the first core's run: the
bias now starts settled at t = 0 and the first level is read 10 ns after the
tones come on, so what settles after their onset shows in the empty bins.
The figure is still accepted by the 10 dB bound. Near -24 dBm per tone the
first core's products were no longer third order (slopes of 3.46 and 3.55
dB/dB from -30 to -24 dBm, refused by the post), so the figure is taken at
-30 dBm. That level pair was not rerun on revision B.

The input 1 dB compression point comes from one transient in which a 24 GHz
tone steps from -30 to -11 dBm after the bias has settled (``make p1db``,
extracted cells).

=========  ==============  ===========  ============  ===========
corner     small-signal    input P1dB   output P1dB   Q1 current
           gain
=========  ==============  ===========  ============  ===========
tt         14.72 dB        -11.98 dBm   1.74 dBm      5.97 mA
slow_cold  13.73 dB        -12.07 dBm   0.66 dBm      4.14 mA
=========  ==============  ===========  ============  ===========

Compression is set at the output, where Q2's collector sits only 8 to 24 mV
above its base (vcas = 0.98 vcc) and leaves little room for the swing. The
damped tank of revision B gives about 3 dB less gain than the first core, so
the input P1dB rose by about 2.6 dB while the output P1dB fell by 0.6 dB. Q2
was not probed in these runs. Near saturation Q2 stops the transient on a
time step too small: with the strap estimates in, reltol 1e-4 stopped at
-11 dBm and gear at second order at -10 dBm (tt), so the bench integrates
with gear at the default reltol and its levels end at -11 dBm, above the
1 dB point at both corners. A receiver that must survive a strong
interferer at its input needs its own limiter ahead of Iselna.

Supply rejection
~~~~~~~~~~~~~~~~

``make ripple`` puts a small ripple on vcc at tt and slow_cold. An AC run gives
the ripple's amplitude at rf_out, and a transient with a -30 dBm tone and 5 mV
of ripple gives the amplitude and phase modulation of the 24 GHz gain from the
sidebands (extracted cells). That transient starts from the operating point,
with the ripple on at once and the tone 80 ns later, against a quiet copy of
the amplifier whose sidebands show the simulator's floor (41 to 45 dB under
the rippled copy's).

=========================================  ================  ================
figure                                     tt                slow_cold
=========================================  ================  ================
rf_out over ripple, 1 MHz                  -92.7 dB          -91.8 dB
rf_out over ripple, 10 MHz                 -72.7 dB          -71.8 dB
rf_out over ripple, 100 MHz                -52.7 dB          -51.9 dB
rf_out over ripple, 1 GHz                  -32.7 dB          -31.9 dB
gain against supply, static                0.97 dB/V         1.63 dB/V
gain modulation, 100 MHz / 1 GHz ripple    1.89 / 1.71 dB/V  2.91 / 2.56 dB/V
phase modulation, 100 MHz / 1 GHz ripple   6.5 / 6.7 deg/V   9.5 / 6.4 deg/V
sidebands of 5 mV ripple, 100 MHz / 1 GHz  -64.0 / -63.7     -60.5 / -61.3
                                           dBc               dBc
=========================================  ================  ================

The ripple at rf_out rises 20 dB a decade, as from a high-pass path, and lies
6 dB under the first core's, which had 3 dB more gain and no damping across
Lc. The gain modulation at 100 MHz and above is about twice the static
figure at tt, because vcas lags vcc while Q2's collector follows it. Since
5 mV of ripple puts sidebands at -60 to -64 dBc, the supply must be decoupled
close to the cell to the level that the receiver can accept.

What is not drawn
~~~~~~~~~~~~~~~~~

Pads, the three inductors (Lb, Le and Lc), ESD and the top
level are not drawn, and neither are the match, degeneration and load blocks.
Every figure here takes the inductors as lumped elements with Q = 15 at
24 GHz and the cmim and rppd of the undrawn blocks from the kit's models. An
input pad and its ESD add capacitance at rf_in, which the match (Cin and Lb)
must absorb, and the rf_out pad adds to C2. The strap estimates above give the
resistance and inductance that extraction leaves out of the drawn cells.
