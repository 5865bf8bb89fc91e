mode_cycle case, output down, VBP rises
* The held output moves 0.8 mV down, INN spans 0.7 V to 2.6 V, and VBP
* rises 20 mV and is back within 1 mV at 3.8 us (800 ns).
.include inn_probe.inc
vdd vdd 0 3.3
vmode mode 0 PWL(0 0 3u 0 3.001u 3.3 11.32u 3.3 11.321u 0)
vin vin_a_src 0 0.5
vout out_a 0 PWL(0 0.5 3u 0.5 3.1u 0.51 11.4u 0.51 12u 0.4992)
vbus bus 0 PWL(0 1.5 11.2u 1.5 11.25u 0.5)
vbp vbp_a 0 PWL(0 2.4 3u 2.4 3.01u 2.42 3.8u 2.401 3.9u 2.4)
xsh_a 0 inn_probe level_a=2.6 time_a=11.2u level_b=0.7 time_b=11.25u
