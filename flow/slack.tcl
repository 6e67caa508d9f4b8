# Worst setup and hold slack of the routed block at one corner: its Liberty alone, the committed
# SDC (with its 5 % derate), propagated clocks and the flow's extracted SPEF.
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if {$setup > 1e-3 || $hold > 1e-3} { error "no constrained path" }
puts [format "setup_slack %.3f" [sta::time_sta_ui $setup]]
puts [format "hold_slack %.3f" [sta::time_sta_ui $hold]]
puts [format "worst_slack %.3f" [sta::time_sta_ui [expr {min($setup, $hold)}]]]
