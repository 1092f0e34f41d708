# Worst paths of the final layout at each corner, with extracted parasitics

foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_corner_$corner.rpt
  set channel [open $report w]
  puts $channel "corner $corner"
  close $channel

  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n== $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 >> $report
  }

  set channel [open $report a]
  puts $channel "\n== core_outputs"
  close $channel
  report_checks -scenes $corner -path_delay max -to [get_ports {core_ce core_we core_a[*] core_din[*]}] \
    -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $report
}
