# The worst setup and hold slack of each corner of the routed caetia_ctrl, in ns, one "CHECK CORNER SLACK" a line.
# It runs in the flow's final report, on the extracted parasitics and the derated SDC.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    puts $report [format "%s %s %.4f" $check $corner [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]]
  }
}
close $report
