# worst slack at each corner
# The flow's own metrics give only the worst over both corners, so this adds one line per corner and check.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    puts $report [format "%s %s %.4f %s" $corner $check [get_property $path slack] \
      [get_full_name [get_property $path endpoint]]]
  }
}
close $report
