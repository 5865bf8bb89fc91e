# Leaf case for the datasheet tables

kind = "analog"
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
name = "bus_gate_c"
figure = "bus_gate.c_ff"
cell = "sh_amp"
max = 40
unit = "fF"
about = "Open bus gate at BUS"

[[spec]]
name = "injection_low"
figure = "tgate_charge.inject_fc"
cell = "tgate"
min = -2
max = 2
unit = "fC"
about = "Injected charge, worst below zero"

[[spec]]
name = "injection_high"
figure = "tgate_charge.inject_fc"
cell = "tgate"
min = -2
max = 2
unit = "fC"
about = "Injected charge, worst above zero"
