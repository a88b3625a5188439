* iselna_load
.subckt iselna_load c rf_out vcc vss
* tank inductor, tuned on the extracted cascode so the gain peaks at 24 GHz at tt
L1 vcc n1 260p
R1 n1 c 2.614
* divider to 50 ohm, 156 fF and 159 fF
xc1 c rf_out cap_cmim w=10.2u l=10.2u
xc2 rf_out n2 cap_cmim w=10.3u l=10.3u
* loss off band for mu: 5 ohm in series with C2, 1.08 kohm shunt
xr2 n2 vss vss rppd w=40u l=0.5u
xrsh rf_out vss vss rppd w=0.5u l=1.8u
* wire loads
xw1 c vss cparasitic c=6f
xw2 rf_out vss cparasitic c=5f
.ends iselna_load
