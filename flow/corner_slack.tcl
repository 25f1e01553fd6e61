# Worst slack at each corner

# Report setup and hold at each corner apart, because the stock report gives only the worst
# over both corners.
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $filename w]
close $handle

foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set handle [open $filename a]
    puts $handle "\ncorner $corner path_delay $check"
    close $handle
    report_checks -scenes $corner -path_delay $check -format slack_only -digits 4 >> $filename
  }
}
