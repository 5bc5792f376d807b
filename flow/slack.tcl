# After the final report: worst setup and hold slack at each corner, one line each, into
# goatrim_slack.rpt beside the flow's own reports.
set f [open $::env(REPORTS_DIR)/goatrim_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {kind mm} {setup -max hold -min} {
    puts $f [format "%s_slack_%s_ns %.4f" $kind $corner [worst_slack -corner $corner $mm]]
  }
}
close $f
