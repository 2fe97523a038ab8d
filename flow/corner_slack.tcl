# worst slacks over both corners, then each corner alone
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set stream [open $report w]
puts $stream "corners: $::env(CORNERS)"
close $stream
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
foreach corner $::env(CORNERS) {
  set stream [open $report a]
  puts $stream "corner $corner setup"
  close $stream
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  set stream [open $report a]
  puts $stream "corner $corner hold"
  close $stream
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
}
