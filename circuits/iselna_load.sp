* iselna_load
.subckt iselna_load c rf_out vcc vss_load vss
* Lc is in iselna_inductors. vss_load is the return of C2, the shunt and the damping branch,
* which leaves the macro as its own ground pin. vss is the cascode's return and the substrate.
* The tank is damped, so S22 stays under -10 dB from 23 to 25 GHz while the resonance moves
* by 2 GHz over the corners. Removing xrc from the sp bench on the cells extracted alone gave
* 3.2 dB more S21 at tt and 2.6 dB at slow_hot, with S22 near -4 dB.
xrc c vcc vss rppd w=1u l=0.8u                  ; 272 ohm
* divider to 50 ohm
xc1 c rf_out cap_cmim w=8.11u l=8.11u           ; 99 fF
xc2 rf_out n2 cap_cmim w=3.51u l=3.51u          ; 19 fF
* loss off band for mu: a few ohm in series with C2, and a shunt at rf_out
xr2 n2 vss_load vss rppd w=78u l=0.5u           ; 2.6 ohm
xrsh rf_out vss_load vss rppd w=0.5u l=0.725u   ; 510 ohm
* SUPPLY DECOUPLING
* A 1 nH bond wire would ring with a plain cmim near 1.4 GHz, so the larger cmim carries a
* resistor near sqrt(L/C) beside the small one that holds the tank's supply end at 24 GHz.
* The small one returns to the cascode's ground, where the tank's current returns: on the
* load's own return (about 64 pH to the chip's ground) it would cancel at 24 GHz.
xcdec vcc vss cap_cmim w=36u l=36u              ; 1.9 pF, 3.4 ohm at 24 GHz, on the cascode's return
xcdampa vcc n3 cap_cmim w=80u l=40u             ; 4.8 pF, in two halves for the kit's largest MIM
xcdampb vcc n3 cap_cmim w=80u l=40u             ; 4.8 pF
xrdamp n3 vss_load vss rppd w=20u l=0.5u        ; 10 ohm
.ends iselna_load
