read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIBERTY)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/timing_$::env(CORNER).rpt
set handle [open $report w]
puts $handle "corner $::env(CORNER)"
close $handle
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_checks -path_delay min_max -format full_clock_expanded -digits 3 >> $report
