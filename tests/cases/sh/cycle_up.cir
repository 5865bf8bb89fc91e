mode_cycle case, output up, VBP dips
.include inn_probe.inc
vdd vdd 0 3.3
vmode mode 0 PWL(0 0 3u 0 3.001u 3.3 11.32u 3.3 11.321u 0)
vin vin_a_src 0 0.5
vout out_a 0 PWL(0 0.5 3u 0.5 3.1u 0.49 11.4u 0.49 12u 0.5015)
vbus bus 0 PWL(0 1.5 11.2u 1.5 11.25u 0.5)
vbp vbp_a 0 PWL(0 2.4 3u 2.4 3.01u 2.38 4.5u 2.399 4.6u 2.4)
xsh_a 0 inn_probe level_a=-0.3 time_a=11.2u level_b=2.2 time_b=11.25u
