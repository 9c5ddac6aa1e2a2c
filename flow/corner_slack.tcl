# Worst setup and hold slack of each corner, for the flow bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]]
  }
}
close $report
