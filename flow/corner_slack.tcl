# Worst setup and hold path of each Liberty corner, in the final session's own timing
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $path
foreach corner $::env(CORNERS) {
  set channel [open $path a]
  puts $channel "corner $corner"
  close $channel
  report_checks -path_delay max -scenes $corner -format end -digits 4 >> $path
  report_checks -path_delay min -scenes $corner -format end -digits 4 >> $path
}
