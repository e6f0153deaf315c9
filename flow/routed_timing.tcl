# routed timing and leakage of beam_state at one corner
read_db $::env(ROUTED_ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

# The SDC sets the 5% derate. It is set again here so that no figure is taken without it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# figures for the bench
set report [open $::env(REPORT) w]
puts $report "== liberty [file tail $::env(LIBERTY)]"
puts $report "== setup"
close $report
report_worst_slack -max -digits 4 >> $::env(REPORT)
set report [open $::env(REPORT) a]
puts $report "== hold"
close $report
report_worst_slack -min -digits 4 >> $::env(REPORT)
set report [open $::env(REPORT) a]
puts $report "== power"
close $report
report_power -digits 4 >> $::env(REPORT)

# paths and checks for the log
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
