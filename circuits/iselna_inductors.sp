* iselna_inductors
.subckt iselna_inductors bias b e ground c vcc
* Lumped, each with the series loss that gives Q = 15 at 24 GHz. They are not drawn: the macro
* keeps a keep-out box for each at the side where it connects.

* BASE
* with the base strap, tunes out Xopt of the input
lb bias nb 400p
rb nb b 4.021

* EMITTER
* sets Re(Zin) = 50 ohm with wT Le
le e ne 18p
re ne ground 0.181

* TANK
lc vcc nc 275p
rc nc c 2.765
.ends iselna_inductors
