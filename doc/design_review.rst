Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
requirements and the plan. They looked for faults they could show with a
concrete case, by hand calculation from the kit's model cards. The table keeps
each finding, the fix that went into the design, the run that covers it and
its status in the schematic runs of ``signoff run signoff/iselna.toml``.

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
       (0.5 ps for iip3) over the last 3 ns (22 ns), TMAX of 2 ns, 1 us ramp
     - function bench at every corner, tran_points printed beside gain_db
     - 17,206 points at tt; iip3 461,190 points
   * - R2
     - start-up figure that reads 0 us for a dead reference and negative for a
       live one
     - blocks the startup row
     - last exit from the 5 % band less the ramp end, floored at 0, and no
       figure when the settled current is under half its design value
     - tests/test_startup.py (three traces), startup bench at every corner
     - tests pass; 0 us at every corner
   * - R3
     - Q1 of one Nx=8 device has Ropt near 140 ohm, so noise and power match
       are not simultaneous
     - risks the technique
     - Q1 sized from a sweep of NFmin and Ropt against emitter count at 6 mA
     - ``make noise-params`` at tt
     - 20 emitters (four Nx=5) give Ropt 48.7 ohm; the built core gives
       NFmin 0.97 dB, Ropt 50.2 ohm
   * - R4
     - lossless output network leaves mu near 1.0003 off band
     - risks the mu row
     - 1.08 kohm rppd shunt at rf_out, 5 ohm rppd in series with C2
     - sp bench (mu_min and its frequency) at every corner; planted fault
       moving the vcas cmim to vcc must fail mu
     - mu_min 1.086 at worst (slow_hot, near 9 GHz); fault caught at
       mu = -0.37 (fast_cold)
   * - R5
     - RB at the base of Q1 adds 0.4 to 0.6 dB of noise figure
     - minor
     - RB lands at the junction of Cin and Lb
     - noise bench prints rb_share_pct
     - 6.8 % of the output noise power at tt, about 0.1 dB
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
     - 0.4395 V at slow process, 1.35 V, -40 C
   * - R8
     - a model with gm = Ic/VT reads S21 0.3 to 0.5 dB high at this current
       density
     - risks the model row
     - fit gm, Cpi, rb and Cmu from the cascode block's Y-parameters at each
       corner
     - model bench at every corner
     - open: the model is not built (signoff/pending)
   * - R9
     - a resistor in Q2's base lead appears as inductance at its emitter and
       takes margin off mu
     - minor
     - no resistor in Q2's base lead
     - sp bench mu at fast_cold
     - mu_min 1.091 at fast_cold

Two facts changed from the plan during the first cut. Ropt crossed 50 ohm at 20
emitters rather than 24, and the replica is two Nx=1 instances at Q1's density
(0.6 mA) rather than one at 0.3 mA, so each replica instance draws its own
mismatch. Supply power is 10.13 mW at tt against the plan's 9.9 mW budget and
the 13 mW limit.
