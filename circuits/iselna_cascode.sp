* iselna_cascode
.subckt iselna_cascode b e c mid vcas vcc vss

* Q1 COMMON EMITTER
* 20 emitters put Ropt at 50 ohm at 6 mA (make noise-params). Four instances
* rather than one, so each draws its own mismatch.
xq1a mid b e vss npn13G2 Nx=5
xq1b mid b e vss npn13G2 Nx=5
xq1c mid b e vss npn13G2 Nx=5
xq1d mid b e vss npn13G2 Nx=5

* Q2 COMMON BASE
* Same emitter count as Q1, so the pair can share one emitter-collector strap.
* The base goes straight to vcas with no series resistor (a base resistor
* shows at Q2's emitter as inductance and takes margin off mu).
xq2a c vcas mid vss npn13G2 Nx=5
xq2b c vcas mid vss npn13G2 Nx=5
xq2c c vcas mid vss npn13G2 Nx=5
xq2d c vcas mid vss npn13G2 Nx=5

* CASCODE BASE
* vcas = 0.98 vcc leaves Q1 0.44 V of Vce at 1.35 V, -40 C. About 0.1 mA.
xrtop vcc vcas vss rppd w=2u l=2u                   ; 300 ohm
xrbot vcas vss vss rppd w=0.5u l=28u                ; 14.7 kohm
* One cmim over each Q2 pair, Metal5 plate (the lower terminal) on vcas, so each base is
* decoupled through a via stack beneath it. 1.03 pF each, 2.07 pF together.
xcvasa vss vcas cap_cmim w=28.5u l=24.1u
xcvasb vss vcas cap_cmim w=28.5u l=24.1u

.ends iselna_cascode
