ctia_supply case, the steady copy still integrating, 5 mV over the window
vout_ref out_ref 0 PWL(0 2.0 4.9u 2.0 7.9u 2.005)
vout_vdd out_vdd 0 PWL(0 2.0 4.9u 2.0 7.9u 2.005)
vout_vss out_vss 0 PWL(0 2.0 4.9u 2.0 7.9u 2.005)
