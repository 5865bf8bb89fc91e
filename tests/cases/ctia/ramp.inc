* Outputs of the known ramp runs
* A 2 V ramp from 2.24 us to 42.24 us, no injection, limiters at 0.38 V and
* 2.61 V. Each case gives the limited ramp itself.
vout_free out_free 0 PWL(0 0.5 2.24u 0.5 42.24u 2.5 42.6u 2.5)
vout_quiet out_quiet 0 0.5
vout_low out_low 0 0.38
vout_high out_high 0 2.61
vdd vdd 0 3.3
vmeter vdd vdd_ctia 0
