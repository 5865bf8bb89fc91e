ctia_supply case, no VSS copy in the circuit
vout_ref out_ref 0 2.0
vout_vdd out_vdd 0 PWL(0 2.0 5u 2.0 5.1u 2.0003)
