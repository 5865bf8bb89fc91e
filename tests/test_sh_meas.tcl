#!/usr/bin/env tclsh
# S&H bench measurement tests

source [file join [file dirname [info script]] bench_cases.tcl]
cases::setup test-sh sh {settle settle current sh_current loop sh_loop cycle mode_cycle}
namespace import cases::expect cases::refuse

puts "test-sh: settle"
expect settle_rise_slow settle_ns 69.5 0.3 settle_rise_ns 69.5 0.3 settle_fall_ns 49.4 0.3
expect settle_fall_slow settle_ns 98.4 0.3 settle_rise_ns 39.8 0.3 settle_fall_ns 98.4 0.3
refuse settle_no_step settle_ns
refuse settle_no_closure settle_ns

puts "test-sh: sh_current"
expect current_known hold_ua 10 0.01 high_ua 350 0.1
refuse current_not_holding hold_ua

puts "test-sh: sh_loop"
expect loop_order_a pm_high_deg 61.24 0.3 pm_hold_deg 54.00 0.3 pm_sample_deg 54.00 0.3 \
    pm_holdloop_deg 73.77 0.3 ugf_high_mhz 18.39 0.2 ugf_hold_mhz 17.24 0.2
expect loop_order_b pm_high_deg 61.24 0.3 pm_hold_deg 73.77 0.3 pm_sample_deg 77.34 0.3 \
    pm_holdloop_deg 73.77 0.3 ugf_high_mhz 18.39 0.2 ugf_hold_mhz 19.59 0.2
refuse loop_off_level pm_high_deg

puts "test-sh: mode_cycle"
expect cycle_up shift_mv 1.5 0.01 inn_min_v -0.3 0.001 inn_max_v 2.2 0.001 vbp_recovery_ns 1500 2 \
    offset_high_mv -10 0.01 offset_first_mv -10 0.01 first_slot_mv 0 0.01
expect cycle_down shift_mv 0.8 0.01 inn_min_v 0.7 0.001 inn_max_v 2.6 0.001 vbp_recovery_ns 800 2 \
    offset_high_mv 10 0.01 offset_first_mv 10 0.01 first_slot_mv 0 0.01
expect cycle_first_low offset_first_mv -4.992 0.01 offset_high_mv -4.0 0.01 first_slot_mv 0.992 0.01
expect cycle_first_high offset_first_mv -5.008 0.01 offset_high_mv -6.5 0.01 first_slot_mv 1.492 0.01
refuse cycle_not_holding shift_mv
refuse cycle_no_mode first_slot_mv "MODE never rose"

exit [cases::finish]
