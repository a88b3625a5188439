Iselna self-heating of Q1 against the replica, schematic only

.option num_threads=1

* IDEAL REFERENCE
bref vcc iref i=300u*(temper+273.15)/300.15

* MIRROR AND RF PATH
.include benches/blocks/amplifier.inc
rsource rf_in 0 50
rload rf_out 0 50
vsupply vcc 0 {vdd}

* Thermal nodes and device currents by instance name, which only the schematic keeps.
.control
op
let ireplica_ua = @q.xmirror.xqr1.qnpn13g2[ic] * 1e6
let heating_k = v(xcore.xq1a.t) - v(xmirror.xqr1.t)
echo "ireplica_ua = $&ireplica_ua"
echo "q1_minus_replica_k = $&heating_k"
.endc

.end
