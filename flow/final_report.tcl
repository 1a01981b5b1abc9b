# SLACK BY CORNER
# The stock report gives the worst over both corners, setup only, so each corner gets its own section.
foreach corner $::env(CORNERS) {
  set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
  puts $report "\n=========================================================================="
  puts $report "finish report_worst_slack -corner $corner"
  puts $report "--------------------------------------------------------------------------"
  puts $report [format "worst slack max %.4f" [worst_slack -corner $corner -max]]
  puts $report [format "worst slack min %.4f" [worst_slack -corner $corner -min]]
  close $report
}
