# WORST SLACK AT EACH CORNER
# Read after the final extraction, so the figures carry the SPEF and the
# derates of the SDC.
set slack_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $slack_report [format "setup %s %.4f" $corner [worst_slack -corner $corner -max]]
  puts $slack_report [format "hold %s %.4f" $corner [worst_slack -corner $corner -min]]
}
close $slack_report
