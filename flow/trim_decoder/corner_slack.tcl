# Worst slack at each Liberty corner, after the final extraction (POST_FINAL_REPORT_TCL).
# The stock 6_finish.rpt gives only the worst path over both corners, with its
# "Corner:" line; this report gives both checks at both corners, as lines of
#   slack CORNER setup|hold NS
# and one line "timed_outputs N of M" for the output ports that have a finite
# slack in both checks.
set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    puts $report [format "slack %s %s %.4f" $corner $check \
      [worst_slack -$delay -corner $corner]]
  }
}

set outputs [get_ports -filter "direction == output"]
set timed 0
foreach port $outputs {
  set setup [get_property $port slack_max]
  set hold [get_property $port slack_min]
  if { [string is double -strict $setup] && [string is double -strict $hold]
       && abs($setup) < 1e6 && abs($hold) < 1e6 } {
    incr timed
  }
}
puts $report "timed_outputs $timed of [llength $outputs]"
close $report

# Worst paths at each corner, for reading
set paths_file [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
file delete $paths_file
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -fields {slew cap input net fanout} \
    -format full_clock_expanded >> $paths_file
}
