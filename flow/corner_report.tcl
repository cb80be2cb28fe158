# arnica_cal corner report

# The flow sources this file inside a procedure, so every name stays local to it
proc write_heading { report text } {
  set channel [open $report a]
  puts $channel "== $text"
  close $channel
}

set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  # Write the worst slack of every path group
  write_heading $report "setup $corner"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4 >> $report
  write_heading $report "hold $corner"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4 >> $report

  # Write every output's path from its register's clock pin
  write_heading $report "clock to output $corner"
  report_checks -scenes $corner -path_delay max \
    -from [all_registers -clock_pins] -to [all_outputs] \
    -group_path_count 1000 -endpoint_path_count 1 \
    -format full_clock_expanded -digits 4 >> $report
}
