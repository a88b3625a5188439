* iselna_esd
.subckt iselna_esd rf_in vcc vss
* The kit's 2 kV pair: about 21 fF to vcc and 33 fF to vss at 0 V, 6 to 8 ohm in series
xup vcc rf_in vss diodevdd_2kv
xdown vcc rf_in vss diodevss_2kv
.ends iselna_esd
