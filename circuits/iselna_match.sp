* iselna_match
.subckt iselna_match rf_in bias b
* DC block, 2.41 pF, also tunes out part of Lb
xcin rf_in bias cap_cmim w=40u l=40u
* base inductor with its Q = 15 loss at 24 GHz
L1 bias n1 291p
R1 n1 b 2.925
* wire loads
xw1 bias 0 cparasitic c=5f
xw2 b 0 cparasitic c=5f
.ends iselna_match
