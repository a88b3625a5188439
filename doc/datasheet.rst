Iselna datasheet
================

Iselna is a 24 GHz low-noise amplifier for IHP SG13G2. An npn13G2 cascode with
inductive emitter degeneration is matched to 50 ohm for noise and power at the
same time, and a PTAT reference biases it through a replica mirror. It runs
from 1.35 to 1.65 V over -40 to 85 C and drives a 50 ohm mixer input.

All figures here are from the schematic, simulated by ``signoff run
signoff/iselna.toml`` at the five locked corners unless another run is named.
No block is drawn yet, so no figure is from an extracted layout.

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
quantity                           typical      worst       limit
=================================  ===========  ==========  ===============
S21 at 24 GHz                      18.05 dB     15.15 dB    at least 11 dB
noise figure at 24 GHz             1.43 dB      2.17 dB     at most 4.5 dB
worst S11, 23 to 25 GHz            -14.39 dB    -10.96 dB   at most -7 dB
least mu, 1 to 60 GHz              1.088        1.086       above 1
IIP3                               -2.59 dBm                at least -10 dBm
supply power, 1.5 V, 27 C          10.13 mW                 at most 13 mW
core current, 1.5 V, 27 C          6.00 mA
=================================  ===========  ==========  ===============

The worst figures are at slow_hot (ss, 1.35 V, 85 C), where the sagged rail
and the hot HBTs cost about 3 dB of gain. The mismatch row keeps S21 at 14.4 dB
or more over 30 samples at each slow and fast corner.

.. image:: sparams.png

Blocks
------

================  =====================================================
cell              contents
================  =====================================================
iselna_match      Cin 2.05 pF cmim, Lb 330 pH (Q = 15), bias port between
iselna_cascode    Q1 and Q2 of four npn13G2 Nx=5 each, rppd divider and
                  2.05 pF cmim on vcas
iselna_degen      Le 50 pH (Q = 15)
iselna_load       Lc 280 pH (Q = 15), C1 172 fF and C2 156 fF, 5 ohm in
                  series with C2, 1.08 kohm shunt at rf_out
iselna_mirror     two Nx=1 replicas with 6.45 ohm emitter resistor,
                  ten RB units on their bases, RB of 2 kohm, 197 kohm bleed
iselna_ptat       npn13G2 1:8, 2.8 kohm rppd, sg13_lv PMOS mirror with a
                  30:1 output leg, sg13_hv start-up
================  =====================================================

Noise match
-----------

The real part of the noise-optimum source impedance of a bipolar stage is
roughly (fT/f) sqrt(2 rb/gm + 1/gm^2). At a fixed collector current, gm is
fixed, while rb falls and the junction capacitances grow with the emitter
length. Ropt therefore falls as emitters are added, and the current density
sets fT and how far NFmin sits above its floor. We fixed the current at 6 mA
and swept the emitter count (``make noise-params``). Ropt crosses 50 ohm at 20
emitters with NFmin = 0.79 dB, and NFmin is flat within 0.01 dB from 18 to 32
emitters, so the emitter count is the free knob for the real part of Zopt.

Xopt is about 58 ohm at 20 emitters, and the source must look inductive. Lb
provides that reactance, while Cin is large and only trims it.

Base resistance in the match
----------------------------

With degeneration, Re(Zin) = rb + re + wT Le. The 20 emitters give rb of about
6 ohm, so Le of 50 pH supplies most of the 50 ohm. The same rb adds thermal
noise directly in series with the source, which is why NFmin rises as the
device shrinks. The bias resistor RB (2 kohm) lands at the junction of Cin and
Lb, where the source impedance is near 50 ohm. There it makes 6.8 % of the
output noise power at tt (noise bench, ``rb_share_pct``), about 0.1 dB of
noise figure. At the base itself it would see a high, reactive source
impedance. A hand estimate puts that at 0.4 to 0.6 dB, and the case was not
simulated.

PTAT bias and gm over temperature
---------------------------------

gm = Ic / VT with VT = kT/q, so a collector current proportional to absolute
temperature holds gm constant. The reference puts VT ln 8 across a 2.8 kohm
rppd, whose TC is only 170 ppm/K, and the mirror scales it by 30 and then by
10 into the core. The replica carries ten times RB on its base and ten times
the DC loss of Le on its emitter, so the base-current drops of Q1 and the
replica cancel whatever the beta (300 to 2600 over the corners). Over 1.35 to
1.65 V and -40 to 85 C, Ic/T stays within 2.95 % of its 27 C, 1.5 V value at
every process corner (bias bench), against a 15 % limit.

.. image:: bias.png

At tt and 1.5 V the core runs 4.68 mA at -40 C and 7.12 mA at 85 C. The least Vce of
Q1 is 0.440 V (slow process, 1.35 V, -40 C), inside the 0.4 to 2.0 V range for
which the npn13G2 model was fitted.

Start-up
--------

Nothing conducts until the reference starts. A 197 kohm bleed into the replica
node gives the HBTs a current path from the first step of a supply ramp, and
an sg13_hv start-up pulls the PMOS mirror gate until a sense device sees the
loop current. The reference settles during the 10 us ramp at every corner, and
its start-up branch draws 0.5 to 1.6 uA afterwards (block_ptat testbench).

Corner crossings
----------------

Outside CI, the block testbenches ran at crossings that the locked corners do
not reach, all on the schematic. Nothing stopped working and no row was missed.

================================  =============================================
case                              result
================================  =============================================
block_core, slow_cold at 1.65 V   6.06 mA, S21 17.4 dB, S11 -15.2 dB, mu 1.087
block_core, fast_hot at 1.35 V    5.97 mA, S21 18.5 dB, S11 -13.7 dB, mu 1.090
block_mirror, same two cases      Ic/T error of the mirror alone 2.2 and 1.5 %
block_ptat, same two cases        426 and 790 uA, settled during the ramp
ss HBT and MOS, bcs res and cap,  S21 17.6 / 16.7 dB, S11 -12.6 / -11.2 dB,
1.35 V, -40 / 85 C                mu 1.092 / 1.092
ff HBT and MOS, wcs res and cap,  S21 19.1 / 18.4 dB, S11 -15.0 / -15.6 dB,
1.65 V, -40 / 85 C                mu 1.086 / 1.085
================================  =============================================

The last two rows are whole-amplifier S-parameter runs with plain ngspice and
the kit's corner libraries mixed by hand, since signoff's corners tie the
passives to the process. The block_core cases run on an ideal 600 uA bias
current rather than the reference.
