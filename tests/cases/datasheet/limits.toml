# Limits for the datasheet table tests

kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "test"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vdd_lv = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 120
unit = "ns"
about = "Settling to 1 mV"

[[spec]]
name = "settling_stretch"
figure = "settle.settle_ns"
max = 80
unit = "ns"
stretch = true
about = "Stretch: the same within 80 ns"

[[spec]]
name = "pm_high"
figure = "sh_loop.pm_high_deg"
min = 55
unit = "deg"
about = "Phase margin, high-current mode"

[[spec]]
name = "hold_current"
figure = "sh_current.hold_ua"
max = 12
unit = "uA"
corners = ["tt"]
reason = "typical only"
about = "Hold current"

[[spec]]
name = "mode_shift_mismatch"
figure = "mode_cycle.shift_mv"
max = 2
unit = "mV"
samples = 3
about = "Mode-cycle shift over 3 samples"

[[spec]]
name = "bias_startup"
figure = "startup.start_us"
max = 10
unit = "us"
at = {ramp_us = [0.1, 100]}
about = "Bias start-up after a supply ramp"

[[spec]]
name = "model_settling"
figure = "model.settle_error_pct"
max = 10
unit = "%"
about = "Model against the transistors"
