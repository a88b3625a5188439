Design failures
===============

Each note gives what failed, its cause and the fix. All were met in schematic
simulation at tt unless a corner is named.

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
