# ---------------------------------------------------------------------------
# slack.tcl  worst slack of every path group at each corner
# ---------------------------------------------------------------------------

# The stock metrics give one worst slack over both corners, so each corner
# is reported on its own, on the extracted parasitics of the final step.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $report a]
    puts $file "corner $corner $check"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
