# worst slack at each library corner, on the extracted parasitics

set report [open $::env(REPORTS_DIR)/mr_ctrl_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "%s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
    puts $report [format "%s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
