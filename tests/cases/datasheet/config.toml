include = "limits.toml"

[library]
cells = ["sh_amp"]
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[spec]]
name = "first_slot"
figure = "mode_cycle.first_slot_mv"
max = 0.5
unit = "mV"
about = "First slot of a group"

[[spec]]
name = "mode_window"
figure = "mode_drv.edge_errors"
max = 0
about = "MODE edges from the sequencer"
