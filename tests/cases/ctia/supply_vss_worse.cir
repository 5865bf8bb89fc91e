ctia_supply case, VDD copy 0.10 mV up and VSS copy 0.45 mV down, the VSS step the worse
vout_ref out_ref 0 2.0
vout_vdd out_vdd 0 PWL(0 2.0 5u 2.0 5.1u 2.0001)
vout_vss out_vss 0 PWL(0 2.0 5u 2.0 5.1u 1.99955)
