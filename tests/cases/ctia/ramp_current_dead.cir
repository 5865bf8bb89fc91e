ctia_ramp case, op-amp that draws nothing
.include ramp.inc
vout_ramp out_ramp 0 PWL(0 0.5 2.24u 0.5 42.24u 2.5 42.6u 2.5)
iload vdd_ctia 0 1n
