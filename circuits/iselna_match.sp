* iselna_match
.subckt iselna_match rf_in bias
* DC block, 5.9 pF, also tunes out part of Lb with the ESD and pad at rf_in
xcin rf_in bias cap_cmim w=62.4u l=62.4u
.ends iselna_match
