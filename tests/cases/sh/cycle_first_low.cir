mode_cycle case, first slot below the settled read-out
* MODE crosses half supply at 3.0005 us, so the first slot is read at
* 3.7708 us, where the output ramp gives 0.495008 V. The settled read-out is
* 0.496 V against 0.5 V held: offset_first_mv -4.992, offset_high_mv -4.0,
* first_slot_mv 0.992.
.include inn_probe.inc
vdd vdd 0 3.3
vmode mode 0 PWL(0 0 3u 0 3.001u 3.3 11.32u 3.3 11.321u 0)
vin vin_a_src 0 0.5
vout out_a 0 PWL(0 0.5 3.269u 0.5 3.27u 0.49 4.27u 0.5 5u 0.496 11.4u 0.496 12u 0.5)
vbus bus 0 PWL(0 1.5 11.2u 1.5 11.25u 0.5)
vbp vbp_a 0 PWL(0 2.4 3u 2.4 3.01u 2.38 4.5u 2.399 4.6u 2.4)
xsh_a 0 inn_probe level_a=-0.3 time_a=11.2u level_b=2.2 time_b=11.25u
