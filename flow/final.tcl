# CORNER SLACK AND ROUTING FAULTS
# Taken in the final report's own session, after the extracted parasitics are read.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# TEND to outputs is the latest arrival at an output of a path launched by TEND, or by an
# input that settles by it, less TEND's latest source latency.
foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  set paths [find_timing_paths -from [get_clocks tend] -to [all_outputs] -path_delay max \
    -scenes $name -group_path_count 100 -endpoint_path_count 1]
  if {[llength $paths] == 0} {
    error "no path from TEND to an output at corner $name"
  }
  set latest 0.0
  foreach path $paths {
    set latest [expr {max($latest, [sta::time_sta_ui [$path data_arrival_time]])}]
  }
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f tend_to_output_ns %.4f" $name \
    [sta::time_sta_ui [sta::worst_slack_scene $scene max]] \
    [sta::time_sta_ui [sta::worst_slack_scene $scene min]] \
    [expr {$latest - $::env(TEND_LATEST)}]]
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
