# worst slack at each corner beside the flow's worst over all of them
set out [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $out "corner $corner"
  foreach side {max min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $corner $side]]
    puts $out [format "worst slack %s %.4f" $side $slack]
  }
}
close $out
