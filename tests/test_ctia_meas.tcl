#!/usr/bin/env tclsh
# CTIA bench measurement tests

source [file join [file dirname [info script]] bench_cases.tcl]
cases::setup test-ctia ctia {ramp ctia_ramp}
namespace import cases::expect cases::refuse

puts "test-ctia: ctia_ramp op-amp current"
expect ramp_current_known ctia_ua 27 0.05 span_v 1.983 0.001
refuse ramp_current_dead ctia_ua "draws"
refuse ramp_current_limited ctia_ua "reached"

exit [cases::finish]
