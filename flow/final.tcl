# CORNER SLACK AND ROUTING FAULTS
# Taken in the final report's own session, after the extracted parasitics are read.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $name \
    [sta::time_sta_ui [sta::worst_slack_scene $scene max]] \
    [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]
}

# A signal net with two or more pins and no wire was left unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"
puts $report "antenna_nets [check_antennas]"
close $report
