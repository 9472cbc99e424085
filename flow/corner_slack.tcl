# worst setup and hold slack at each corner, on the extracted final layout
set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $report_file w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  if { $scene == "NULL" || $scene == "" } {
    close $report
    error "corner_slack: no timing scene named $corner"
  }
  foreach {check min_max} {setup max hold min} {
    set slack [sta::format_time [sta::worst_slack_scene $scene $min_max] 4]
    puts $report "$check $corner $slack"
  }
}
close $report
