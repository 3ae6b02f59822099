# Worst setup and hold slack of the routed logic at one Liberty corner
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Constraints
# An unconstrained endpoint would drop out of the slacks below, so it stops the run.
if {![check_setup -verbose]} {
  puts stderr "check_setup is not clean at $::env(STA_CORNER)"
  exit 1
}

# Reports
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst slacks
# A corner with no path of one kind fails instead of printing a slack.
foreach {kind delay} {setup max hold min} {
  set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
  if {[llength $ends] == 0} {
    puts stderr "no $kind path at $::env(STA_CORNER)"
    exit 1
  }
  set slack [sta::time_sta_ui [[lindex $ends 0] slack]]
  puts [format "%s_slack_%s_ns = %.4f" $kind $::env(STA_CORNER) $slack]
}
exit 0
