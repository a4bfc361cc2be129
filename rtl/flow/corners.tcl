# The flow's own metrics give only the worst slack over all corners, so each corner's
# worst slack for each path group is reported here, on the routed and extracted design.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
file delete $corner_report
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set stream [open $corner_report a]
    puts $stream "\ncorner $corner $check"
    close $stream
    report_checks -scenes $corner -path_delay $path_delay -format slack_only -digits 4 >> $corner_report
  }
}
