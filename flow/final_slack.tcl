# After the flow's final report (POST_FINAL_REPORT_TCL): the routed block's worst setup and hold
# slack at each corner of CORNERS, path group by path group (clk_ref, clk_fb, the asynchronous
# reset's recovery and removal checks, and the crossings' path delays), one end point each, in
# OpenSTA's end-point format, on the parasitics the final report extracted (6_final.spef), into
# $REPORTS_DIR/6_final_slack.rpt. benches/flow.py reads it.
set slack_rpt $::env(REPORTS_DIR)/6_final_slack.rpt
set fh [open $slack_rpt w]
puts $fh "worst slack by corner and path group, routed block (6_final), parasitics from 6_final.spef"
close $fh
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fh [open $slack_rpt a]
    puts $fh "\n== corner $corner $check"
    close $fh
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format end -digits 3 \
      >> $slack_rpt
  }
}
