* iselna_match
.subckt iselna_match rf_in bias b
* DC block, 2.10 pF, also tunes out part of Lb
xcin rf_in bias cap_cmim w=37.4u l=37.4u
* base inductor with its Q = 15 loss at 24 GHz
L1 bias n1 305p
R1 n1 b 3.066
* wire loads
xw1 bias 0 cparasitic c=5f
xw2 b 0 cparasitic c=5f
.ends iselna_match
