# flow/corner_slack.tcl -- POST_FINAL_REPORT_TCL hook: the final slack of each corner apart.
#
# Runs inside the stock flow's final report, on 6_final.odb with the flow's own
# extraction (6_final.spef) and the SDC with its 5 % derate, after the flow's
# report_metrics, whose worst slacks mix the two corners. For each corner, setup
# (max paths) and hold (min paths), it appends OpenSTA's slack_only report under
# a line "== <corner> <setup|hold>" to $REPORTS_DIR/6_corner_slack.rpt (read by
# benches/flow.py), and the worst path in full to 6_corner_paths.rpt.

set rpt   $::env(REPORTS_DIR)/6_corner_slack.rpt
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
foreach file [list $rpt $paths] {
  set out [open $file w]
  puts $out "# pga_ctrl: final slack per corner (flow/corner_slack.tcl), 6_final.odb with 6_final.spef"
  close $out
}

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    foreach file [list $rpt $paths] {
      set out [open $file a]
      puts $out "== $corner $check"
      close $out
    }
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $rpt
    report_checks -path_delay $path_delay -scenes $corner -format full -digits 4 >> $paths
  }
}
