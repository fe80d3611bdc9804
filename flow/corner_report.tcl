# The final report's timing at each corner, one line a path:
#   CHECK CORNER SLACK_NS ENDPOINT
# CHECK is setup or hold; the worst paths of each path group, on the extracted routed
# design that the flow's final report has loaded (6_final.spef)
# Slacks are in the session's time unit, which must be the nanosecond
if {abs([sta::unit_scale time] / 1e-9 - 1.0) > 1e-6} {
  error "corner_report: the time unit is [sta::unit_scale time] s, not 1 ns"
}
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "# tinrail_ctrl: worst paths at each corner, slack in ns (flow/corner_report.tcl)"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay -group_path_count 5 \
                 -endpoint_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
      error "corner_report: no $check path at corner $corner"
    }
    foreach path $paths {
      set slack [get_property $path slack]
      set endpoint [get_full_name [get_property $path endpoint]]
      puts $report [format "%s %s %.4f %s" $check $corner $slack $endpoint]
    }
  }
}
close $report
