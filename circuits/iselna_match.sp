* iselna_match
.subckt iselna_match rf_in bias
* DC block, 5.9 pF, also tunes out part of Lb with the ESD and pad at rf_in. Its Metal5 plate
* (the second terminal) is on rf_in, so its 37 fF to the substrate sits on the 50 ohm side.
xcin bias rf_in cap_cmim w=62.4u l=62.4u
.ends iselna_match
