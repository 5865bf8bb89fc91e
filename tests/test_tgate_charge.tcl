#!/usr/bin/env tclsh
# Transmission gate charge measurement tests

source [file join [file dirname [info script]] bench_cases.tcl]
cases::setup test-tgate tgate {charge tgate_charge}
namespace import cases::expect cases::refuse

puts "test-tgate: known charges"
expect charge_positive inject_fc 1.5 0.02 hold_pf 1.0 0.005
expect charge_negative inject_fc -0.8 0.02 hold_pf 3.0 0.015

puts "test-tgate: runs that must fail"
refuse charge_not_closed inject_fc "before the edge"
refuse charge_no_calibration inject_fc "calibration charge"
refuse charge_no_node inject_fc

exit [cases::finish]
