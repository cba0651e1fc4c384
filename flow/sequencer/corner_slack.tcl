# ----------------------------------------------------------------------------
# corner_slack.tcl  worst routed slack at each corner
# ----------------------------------------------------------------------------

# The stock report gives the worst slack over both corners only, so each
# corner is reported on its own from the final session's extracted parasitics.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set report [open $path a]
    puts $report [string repeat = 74]
    puts $report "corner $corner $check"
    puts $report [string repeat - 74]
    close $report
    report_checks -scenes $corner -path_delay $side -format slack_only -digits 4 >> $path
  }
}
