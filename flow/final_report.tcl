# Slack and electrical report of the routed block

set report $::env(REPORTS_DIR)/6_frontend.rpt
close [open $report w]

proc note {report line} {
  set out [open $report a]
  puts $out $line
  close $out
}

# worst path of every group, one corner at a time
foreach corner $::env(CORNERS) {
  note $report "Corner: $corner"
  report_checks -path_delay max -scenes $corner -format end >> $report
  report_checks -path_delay min -scenes $corner -format end >> $report
}

# List the slew, capacitance and fanout violators between two markers, so that an empty list still shows
# that the check ran. OpenSTA's fanout violation count crashes on this design, so it is not used.
note $report "Electrical checks"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
note $report "End of electrical checks"
puts "final_report: wrote $report"
