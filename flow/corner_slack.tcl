# Design area figures, which the skipped metrics report would have written
report_design_area_metrics

set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $corner_report w]
set rule [string repeat = 74]
set thin [string repeat - 74]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set out [open $corner_report a]
    puts $out "$rule\nfinish report_checks -corner $corner -path_delay $delay\n$thin"
    close $out
    report_checks -corner $corner -path_delay $delay -digits 4 -format full_clock_expanded >> $corner_report
  }
}
set out [open $corner_report a]
puts $out "$rule\nend of corner slack report"
close $out
