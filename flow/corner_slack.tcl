set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
puts $stream "corner setup_ns hold_ns"

foreach corner $::env(CORNERS) {
  set row [list $corner]
  foreach side {max min} {
    set ends [find_timing_paths -path_delay $side -scenes $corner -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} {
      close $stream
      file delete $report
      error "no $side path at corner $corner"
    }
    lappend row [sta::format_time [[lindex $ends 0] slack] 4]
  }
  puts $stream [join $row " "]
}

close $stream
