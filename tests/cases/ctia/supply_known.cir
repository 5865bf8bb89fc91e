ctia_supply case, VDD copy 0.30 mV up and VSS copy 0.20 mV down after the steps
vout_ref out_ref 0 2.0
vout_vdd out_vdd 0 PWL(0 2.0 5u 2.0 5.1u 2.0003)
vout_vss out_vss 0 PWL(0 2.0 5u 2.0 5.1u 1.9998)
