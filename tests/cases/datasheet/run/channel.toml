# Whole-run case for the datasheet tables

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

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
name = "hold_current"
figure = "sh_current.hold_ua"
max = 12
unit = "uA"
corners = ["tt"]
about = "Hold current"

[[spec]]
name = "high_current"
figure = "sh_current.high_ua"
max = 400
unit = "uA"
corners = ["tt"]
about = "High current"

[[spec]]
name = "mode_shift_mismatch"
figure = "mode_cycle.shift_mv"
max = 2
unit = "mV"
samples = 2
about = "Mode-cycle shift over 2 samples"

[[spec]]
name = "seq_checks"
figure = "seq_tb.checks"
min = 100
corners = ["tt"]
about = "Checks made"

[[spec]]
name = "startup_match"
figure = "startup.final_match_pct"
max = 3
unit = "%"
about = "Bias current against the operating point"
