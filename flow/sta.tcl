# Sign-off timing of the routed counter at one corner: that corner's Liberty alone, the routed
# SPEF, the project SDC (5% derate early and late) with clocks propagated through the built tree.
# Prints worst_slack_ns = the worst of setup and hold (recovery and removal included).
read_db      $::env(VESCEL_ODB)
read_liberty $::env(VESCEL_LIB)
# Parasitics first, so that the SDC's port budgets pick their reference register on the routed
# tree; read again after the SDC, whose set_load would otherwise be timed without them.
read_spef    $::env(VESCEL_SPEF)
set ::clock_tree_built 1
read_sdc     $::env(VESCEL_SDC)
set_propagated_clock [all_clocks]
# The 5% sign-off derate, as the SDC sets it: stated here too so that the figure never lacks it.
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
read_spef    $::env(VESCEL_SPEF)
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "worst_slack_ns = [format %.3f [expr {min($setup, $hold)}]]"
