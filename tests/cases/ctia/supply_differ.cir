ctia_supply case, the VSS copy 10 mV off the others before the steps
vout_ref out_ref 0 2.0
vout_vdd out_vdd 0 2.0
vout_vss out_vss 0 2.01
