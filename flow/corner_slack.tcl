# worst slack of each path group at each corner, to four decimals
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $corner_report a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -path_delay $delay -corner $corner -format slack_only -digits 4 >> $corner_report
  }
}
