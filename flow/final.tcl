# CORNER SLACK AND ROUTING FAULTS
# Taken in the final report's own session, after the extracted parasitics are read.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# LATCH OUTPUTS AFTER TEND
# Q and the captured DONE are timed at their arrival, LATCH_LATE after TEND (config.mk), in
# every figure below; the flow optimized them at TEND (constraint.sdc). This replaces their
# latest arrival from TEND and leaves the earliest, from the CLK fall.
set_input_delay -clock tend -max $::env(LATCH_LATE) [get_ports {q[*] done}]

# TEND to outputs is the latest arrival at an output of a path launched by TEND, or by an
# input timed from it, less TEND's latest source latency. An input's own delay after TEND is
# taken off again with skip, so that its figure is the decode from its pin.
proc latest_output {from what scene {skip 0.0}} {
  set paths [find_timing_paths -from $from -to [all_outputs] -path_delay max \
    -scenes $scene -group_path_count 100 -endpoint_path_count 1]
  if {[llength $paths] == 0} {
    error "no path from $what to an output at corner $scene"
  }
  set latest 0.0
  foreach path $paths {
    set latest [expr {max($latest, [sta::time_sta_ui [$path data_arrival_time]])}]
  }
  return [expr {$latest - $::env(TEND_LATEST) - $skip}]
}

foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  puts $report [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f tend_to_output_ns %.4f" $name \
    [sta::time_sta_ui [sta::worst_slack_scene $scene max]] \
    [sta::time_sta_ui [sta::worst_slack_scene $scene min]] \
    [latest_output [get_clocks tend] TEND $name]]
}

# DECODE BY INPUT GROUP
# The channel's band bench adds these to the last move of each input. Q and DONE arrive
# LATCH_LATE after TEND's latest latency and SIGN at it, so each figure less that is the
# decode from the pin; VALID's is TEND's network, clock to Q and the XOR.
puts $report [format "decode slow q_ns %.4f done_ns %.4f sign_ns %.4f tend_valid_ns %.4f" \
  [latest_output [get_ports {q[*]}] Q slow $::env(LATCH_LATE)] \
  [latest_output [get_ports done] DONE slow $::env(LATCH_LATE)] \
  [latest_output [get_ports sign] SIGN slow] \
  [latest_output [all_registers -clock tend -clock_pins] "the flops on TEND" slow]]

puts $report [format "latch_late_ns %.4f" $::env(LATCH_LATE)]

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
