ctia_ramp case, known op-amp current
* 27 uA on the ramp, with 60 uA in reset and 40 uA after 25 us outside the
* window.
.include ramp.inc
vout_ramp out_ramp 0 PWL(0 0.5 2.24u 0.5 42.24u 2.5 42.6u 2.5)
iload vdd_ctia 0 PWL(0 60u 2.5u 60u 2.54u 27u 25u 27u 25.01u 40u)
