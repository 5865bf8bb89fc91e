ctia_supply case, every copy droops 0.6 mV over the window, VDD copy 0.25 mV further down, VSS copy 0.15 mV up
vout_ref out_ref 0 PWL(0 2.0 4.9u 2.0 7.9u 1.9994)
vout_vdd out_vdd 0 PWL(0 2.0 4.9u 2.0 7.9u 1.99915)
vout_vss out_vss 0 PWL(0 2.0 4.9u 2.0 7.9u 1.99955)
