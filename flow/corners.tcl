# SLACK AT EACH CORNER
# The final session holds both corners, the one RCX extraction and the final SDC with its derates.
# Each corner is reported alone, so a check at one corner is never mixed with the other's delays.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $corner_report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
