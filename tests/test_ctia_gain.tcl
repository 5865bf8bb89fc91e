#!/usr/bin/env tclsh
# CTIA op-amp gain measurement tests

source [file join [file dirname [info script]] bench_cases.tcl]
cases::setup test-ctia-gain ctia_gain {gain ctia_gain}
namespace import cases::expect cases::refuse

puts "test-ctia-gain: known gains"
expect gain_flat a0_min_db 80 0.01 a0_low_db 80 0.01 a0_mid_db 80 0.01 a0_high_db 80 0.01

# worst level low in one case and high in the other
expect gain_low_end a0_min_db 70 0.01 a0_min_level_v 0.5 0.001 a0_low_db 70 0.01 a0_high_db 90 0.01
expect gain_high_end a0_min_db 70 0.01 a0_min_level_v 1.75 0.001 a0_low_db 90 0.01 a0_high_db 70 0.01

# worst of the two reset levels
expect gain_low_reset a0_min_db 73.98 0.01 a0_low_db 73.98 0.01 a0_high_db 73.98 0.01

puts "test-ctia-gain: runs that must fail"
refuse gain_stuck a0_min_db "OUT sits at"
refuse gain_weak a0_min_db "OUT sits at"
refuse gain_filtered a0_min_db "no gain"
refuse gain_missing a0_min_db

exit [cases::finish]
