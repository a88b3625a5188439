* iselna_mirror
.subckt iselna_mirror iref bias vcas vcc vss

* REPLICA
* One Nx = 1 emitter at 0.3 mA runs at Q1's current density (20 emitters at 6 mA), so the
* mirror ratio is 20 and the reference leg is 300 uA.
xqr1 iref base emit vss npn13G2 Nx=1

* The emitter resistor copies the DC drop of Le's series loss and Q1's emitter strap estimate
* at twenty times the current, raised to make up for the base currents taken out of iref and for
* the replica running hotter than Q1. It was set against a 62 pH Le (0.62 ohm of loss). With
* the 38 pH Le (0.38 ohm) the core runs 6.11 mA at tt on the extracted sp bench, which the power
* budget allows, so the drawn resistor is kept. The drawn strap from the replica's emitter to
* xre adds 2.5 ohm in the rc extraction.
xre emit vss vss rppd w=9u l=0.5u                  ; 22.2 ohm

* REPLICA BASE RESISTOR
* Twenty RB units in series, so heads and their TC ratio exactly and beta cancels against RB.
xrr1 iref rn1 vss rppd w=0.5u l=3.6u
xrr2 rn1 rn2 vss rppd w=0.5u l=3.6u
xrr3 rn2 rn3 vss rppd w=0.5u l=3.6u
xrr4 rn3 rn4 vss rppd w=0.5u l=3.6u
xrr5 rn4 rn5 vss rppd w=0.5u l=3.6u
xrr6 rn5 rn6 vss rppd w=0.5u l=3.6u
xrr7 rn6 rn7 vss rppd w=0.5u l=3.6u
xrr8 rn7 rn8 vss rppd w=0.5u l=3.6u
xrr9 rn8 rn9 vss rppd w=0.5u l=3.6u
xrr10 rn9 rn10 vss rppd w=0.5u l=3.6u
xrr11 rn10 rn11 vss rppd w=0.5u l=3.6u
xrr12 rn11 rn12 vss rppd w=0.5u l=3.6u
xrr13 rn12 rn13 vss rppd w=0.5u l=3.6u
xrr14 rn13 rn14 vss rppd w=0.5u l=3.6u
xrr15 rn14 rn15 vss rppd w=0.5u l=3.6u
xrr16 rn15 rn16 vss rppd w=0.5u l=3.6u
xrr17 rn16 rn17 vss rppd w=0.5u l=3.6u
xrr18 rn17 rn18 vss rppd w=0.5u l=3.6u
xrr19 rn18 rn19 vss rppd w=0.5u l=3.6u
xrr20 rn19 base vss rppd w=0.5u l=3.6u

* RB INTO THE CIN-LB JUNCTION
xrb iref bias vss rppd w=0.5u l=3.6u                 ; 2.0 kohm

* START-UP BLEED
* Taken from vcas rather than vcc, so supply ripple is filtered by the cascode divider and its
* cmim. vcas follows vcc within nanoseconds, so the bleed conducts from the first step of a ramp.
xrbleed vcas iref vss rppd w=0.5u l=384u              ; 197 kohm, about 3 uA

.ends iselna_mirror
