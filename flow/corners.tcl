# Worst setup and hold slack of each corner on the extracted layout

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path eq "" } {
      error "no $check path at the $corner corner"
    }
    puts $report "${check}_slack_${corner}_ns = [sta::format_time [$path slack] 4]"
  }
}
close $report

# worst paths
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete -force $paths
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    -fields {slew cap input net fanout} >> $paths
}
