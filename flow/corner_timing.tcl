# Routed sequencer at one corner

# load the final database with this corner's Liberty alone
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)
set_cmd_units -time ns

# worst setup and hold slack with the SDC's derate
puts "corner_timing: $::env(SEQ_CORNER)"
report_worst_slack -max -digits 4 > $::env(SEQ_REPORT)
report_worst_slack -min -digits 4 >> $::env(SEQ_REPORT)
