# Slack of every clock at every corner

set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set report [open $report_file w]
puts $report "time_unit [sta::unit_scale_suffix time]"

# Write the worst path of each clock, corner and check, or none where no path ends on the clock
foreach corner $::env(CORNERS) {
  foreach clock [all_clocks] {
    foreach {check delay} {setup max hold min} {
      set ends [find_timing_paths -scenes $corner -path_delay $delay -to $clock -group_path_count 1]
      set worst ""
      foreach end $ends {
        if { $worst eq "" || [$end slack] < $worst } {
          set worst [$end slack]
        }
      }
      if { $worst eq "" } {
        puts $report "$corner [get_name $clock] $check none"
      } else {
        puts $report "$corner [get_name $clock] $check [sta::format_time $worst 3]"
      }
    }
  }
}

close $report
puts "Corner slack written to $report_file"
