ctia_ramp case, ramp past 2.5 V inside the current window
.include ramp.inc
vout_ramp out_ramp 0 PWL(0 0.5 2.24u 0.5 22.24u 2.5 42.24u 2.6)
iload vdd_ctia 0 27u
