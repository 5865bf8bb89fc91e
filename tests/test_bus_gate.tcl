#!/usr/bin/env tclsh
# Bus gate capacitance measurement tests

source [file join [file dirname [info script]] bench_cases.tcl]
cases::setup test-bus-gate bus_gate {gate bus_gate}
namespace import cases::expect cases::refuse

puts "test-bus-gate: known capacitors"
expect gate_flat open_low_ff 25 0.05 open_mid_ff 25 0.05 open_high_ff 25 0.05 open_ff 25 0.05

# worst level first in one case and last in the other
expect gate_falling open_low_ff 32 0.05 open_high_ff 20 0.05 open_ff 32 0.05
expect gate_rising open_low_ff 20 0.05 open_high_ff 30 0.05 open_ff 30 0.05

puts "test-bus-gate: runs that must fail"
refuse gate_not_holding open_ff "OUT sits at"
refuse gate_shorted_bus open_ff
refuse gate_no_source open_ff

exit [cases::finish]
