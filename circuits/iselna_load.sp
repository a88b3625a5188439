* iselna_load
.subckt iselna_load c rf_out vcc vss
* tank inductor with its Q = 15 loss at 24 GHz
L1 vcc n1 327p
R1 n1 c 3.287
* The tank is damped to a loaded Q near 4, so S22 stays under -10 dB from 23 to 25 GHz
* while the resonance moves by 2 GHz over the corners. This costs about 2.5 dB of S21.
xrc c vcc vss rppd w=1u l=1.23u                 ; 386 ohm
* divider to 50 ohm
xc1 c rf_out cap_cmim w=7.25u l=7.25u           ; 80 fF
xc2 rf_out n2 cap_cmim w=3.1u l=3.1u            ; 15 fF
* loss off band for mu: a few ohm in series with C2, and a shunt at rf_out
xr2 n2 vss vss rppd w=78u l=0.5u                ; 2.6 ohm
xrsh rf_out vss vss rppd w=0.5u l=0.95u         ; 622 ohm
* wire loads
xw1 c vss cparasitic c=6f
xw2 rf_out vss cparasitic c=5f
.ends iselna_load
