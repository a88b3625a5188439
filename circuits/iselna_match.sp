* iselna_match
.subckt iselna_match rf_in bias b
* DC block, 5.9 pF, also tunes out part of Lb with the ESD and pad at rf_in
xcin rf_in bias cap_cmim w=62.4u l=62.4u
* base inductor with its Q = 15 loss at 24 GHz
L1 bias n1 369p
R1 n1 b 3.710
* wire loads
xw1 bias 0 cparasitic c=5f
xw2 b 0 cparasitic c=5f
.ends iselna_match
