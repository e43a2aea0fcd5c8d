# SLACK OF EACH CORNER
# The final report gives the worst slack over both corners together. This report
# keeps each corner apart, on the same extracted parasitics.
set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $corner_report a]
    puts $handle "$check $corner"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
