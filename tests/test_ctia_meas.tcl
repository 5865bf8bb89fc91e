#!/usr/bin/env tclsh
# CTIA bench measurement tests

source [file join [file dirname [info script]] bench_cases.tcl]
cases::setup test-ctia ctia {ramp ctia_ramp supply ctia_supply}
namespace import cases::expect cases::refuse

puts "test-ctia: ctia_ramp op-amp current"
expect ramp_current_known ctia_ua 27 0.05 span_v 1.983 0.001
refuse ramp_current_dead ctia_ua "draws"
refuse ramp_current_limited ctia_ua "reached"

puts "test-ctia: ctia_supply held-output change"
expect supply_known vdd_step_mv 0.30 0.01 vss_step_mv -0.20 0.01 hold_mv 0.30 0.01
expect supply_vss_worse vdd_step_mv 0.10 0.01 vss_step_mv -0.45 0.01 hold_mv 0.45 0.01
expect supply_drift drift_mv -0.6 0.01 vdd_step_mv -0.25 0.01 vss_step_mv 0.15 0.01 hold_mv 0.25 0.01
refuse supply_not_holding hold_mv "not holding"
refuse supply_differ hold_mv "differ"
refuse supply_no_vss hold_mv "no held level"

exit [cases::finish]
