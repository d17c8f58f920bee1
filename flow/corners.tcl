# Slack by corner, antennas and unrouted nets of the routed logic

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# Write the worst slack at each corner, on the extracted parasitics
foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack %s %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "hold_slack %s %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

# Count antenna violations on the final layout
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
puts $report "antenna_nets $antenna_nets"

# Count signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"
close $report

# Write the constraints as the timer holds them, derates included
write_sdc $::env(REPORTS_DIR)/6_corners.sdc

# Keep the worst paths at each corner beside the figures
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock \
    > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
