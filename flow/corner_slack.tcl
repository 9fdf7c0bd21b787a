# Slack at each corner

# Report the worst path of every group, one corner at a time
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report_file w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report_file a]
    puts $channel "\n[string repeat = 74]"
    puts $channel "$corner report_checks -path_delay $delay"
    puts $channel [string repeat - 74]
    close $channel
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 3 >> $report_file
  }
}
