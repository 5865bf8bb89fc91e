mode_cycle case, first slot above the settled read-out
* The first slot is read at 3.7708 us, where the output ramp gives
* 0.494992 V. The settled read-out is 0.4935 V against 0.5 V held:
* offset_first_mv -5.008, offset_high_mv -6.5, first_slot_mv 1.492.
.include inn_probe.inc
vdd vdd 0 3.3
vmode mode 0 PWL(0 0 3u 0 3.001u 3.3 11.32u 3.3 11.321u 0)
vin vin_a_src 0 0.5
vout out_a 0 PWL(0 0.5 3.27u 0.5 4.27u 0.49 5u 0.4935 11.4u 0.4935 12u 0.5)
vbus bus 0 PWL(0 1.5 11.2u 1.5 11.25u 0.5)
vbp vbp_a 0 PWL(0 2.4 3u 2.4 3.01u 2.38 4.5u 2.399 4.6u 2.4)
xsh_a 0 inn_probe level_a=-0.3 time_a=11.2u level_b=2.2 time_b=11.25u
