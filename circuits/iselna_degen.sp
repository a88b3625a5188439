* iselna_degen
.subckt iselna_degen e vss
* sets Re(Zin) = 50 ohm with wT Le, Q = 15 at 24 GHz
L1 e n1 38p
R1 n1 vss 0.382
.ends iselna_degen
