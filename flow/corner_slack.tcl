# Worst slack of each path group at each corner, on the final parasitics, for benches/flow.py.
# The flow's own report gives only the worst over all corners.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set out [open $corner_report a]
    puts $out "Corner: $corner"
    puts $out "Path delay: $delay"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
