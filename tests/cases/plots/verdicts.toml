# Rows for the plot verdict tests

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
name = "ctia_current"
figure = "ctia_ramp.ctia_ua"
max = 28
unit = "uA"
corners = ["tt"]
about = "CTIA op-amp current"

[[spec]]
name = "ctia_inl"
figure = "ctia_ramp.inl_pct"
max = 0.1
unit = "%"
about = "CTIA integral nonlinearity"

[[spec]]
name = "ctia_pm"
figure = "ctia_loop.pm_deg"
min = 55
unit = "deg"
about = "CTIA phase margin"

[[spec]]
name = "injection"
figure = "tgate_charge.inject_fc"
min = -2
max = 2
unit = "fC"
about = "Injected charge"
