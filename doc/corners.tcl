# Writes doc/corners.md from the track bench at the four corners.
# Run from the project root: make corners

set corners {tt ss_hot ss_cold ff_cold}

# The channel configuration simulates the drawn blocks, whose layouts come from make layout.
foreach cell {nectime_comp nectime_done nectime_dline} {
    if {![file exists build/layout/$cell.gds]} {
        error "build/layout/$cell.gds is missing: run make layout first"
    }
}

set command [list signoff sim signoff/nectime.toml track --corner [join $corners ,] -j 2 --out build/corners]
# A corner whose measurement fails is listed as failed. Anything else unread stops the table.
catch {exec {*}$command 2>@1} text
set revision [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain -- cells benches meas]] ne "" ? ", with uncommitted changes" : ""}]

set names {tau_ps t_d_ps ratio t_sat_ps v_knee_mv n_1mv lead_ps n_1mv_launch tap_50mv tap_1mv tap16_tend_ns clk_tend_ns wrong_signs}
set failed {}
foreach corner $corners {
    if {![regexp -line "^track $corner: (.*)$" $text -> line]} {
        error "no track figures at $corner:\n$text"
    }
    if {[regexp {exited with 1: track.tcl: (.*); see } $line -> reason]} {
        dict set failed $corner $reason
        continue
    }
    foreach name $names {
        if {![regexp "(?:^|, )$name=(\[-0-9.e+]+)" $line -> value]} {
            error "no $name at $corner: $line"
        }
        set figure($corner,$name) $value
    }
}

puts "# Tracking across corners"
puts ""
puts "The comparator, the done detector and the delay line with its replica are their extracted layouts (build/layout,"
puts "parasitic capacitance only), and the capture latches are schematics with estimated wire loads. The figures come"
puts "from `[join $command { }]` (`make corners`) on commit $revision$dirty."
puts ""
puts "The comparator decides at t_sat + tau ln(V_knee / |dV|) below its knee. tau is fitted from the"
puts "decision times (CLK to the captured DONE) over 1 to 10 mV of both polarities, t_sat is the later decision at"
puts "300 mV, and V_knee is where the fitted law meets t_sat. t_d is the mean tap delay from tap 1 to"
puts "tap 16. N_1mV = (tau / t_d) ln(V_knee / 1 mV) counts the tap delays from t_sat to the 1 mV decision."
puts "The replica's lead is LAUNCH less the detector's DONE at 300 mV, both polarities averaged, and must be"
puts "the same at every corner within half a tap. N_1mV from LAUNCH counts the tap delays from LAUNCH to the"
puts "1 mV decision, and must lie between 9 and 14. The landing taps are"
puts "the most taps passed at 50 mV and at 1 mV by either polarity. Every 1 mV cycle follows 50 mV of"
puts "the other sign. CLK to TEND is the latest strobe after its clock edge, and the last column counts the cycles of"
puts "1 mV or more read with the wrong sign."
puts ""
puts "| Corner | tau (ps) | t_d (ps) | tau/t_d | t_sat (ps) | V_knee (mV) | N_1mV | lead (ps) | N_1mV from LAUNCH | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | CLK to TEND (ns) | wrong signs |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set row "| $corner |"
    foreach name $names {
        if {[dict exists $failed $corner]} {
            append row " - |"
        } else {
            append row " [format %.4g $figure($corner,$name)] |"
        }
    }
    puts $row
}
puts ""
dict for {corner reason} $failed {
    puts "The measurement failed at $corner: $reason."
}
set measured [lmap corner $corners {expr {[dict exists $failed $corner] ? [continue] : $corner}}]
set outside [lmap corner $measured {expr {$figure($corner,n_1mv_launch) < 9 || $figure($corner,n_1mv_launch) > 14 ? $corner : [continue]}}]
set late [lmap corner $measured {expr {$figure($corner,tap_1mv) > 13 ? $corner : [continue]}}]
set unread [lmap corner $measured {expr {$figure($corner,tap_1mv) == 0 ? $corner : [continue]}}]
set short [lmap corner $measured {expr {$figure($corner,tap16_tend_ns) < 0.3 && $corner eq "ss_cold" ? $corner : [continue]}}]
set spread 0.0
set half_tap Inf
if {[llength $measured]} {
    set leads [lmap corner $measured {set figure($corner,lead_ps)}]
    set spread [expr {[tcl::mathfunc::max {*}$leads] - [tcl::mathfunc::min {*}$leads]}]
    set half_tap [expr {0.5 * [tcl::mathfunc::min {*}[lmap corner $measured {set figure($corner,t_d_ps)}]]}]
}
if {$spread > $half_tap} {
    puts [format "The replica's lead spreads by %.1f ps over the corners, more than half the shortest tap (%.1f ps)." $spread $half_tap]
}
if {[llength $outside]} {
    puts "N_1mV from LAUNCH lies outside 9 to 14 at [join $outside {, }]."
}
if {[llength $late]} {
    puts "1 mV lands past tap 13 at [join $late {, }]."
}
if {[llength $unread]} {
    puts "1 mV decides after TEND and reads the zero bin at [join $unread {, }]."
}
if {[llength $short]} {
    puts "TEND comes less than 0.3 ns after tap 16 at ss_cold."
}
if {![dict size $failed] && ![llength $outside] && ![llength $late] && ![llength $unread] && ![llength $short] && $spread <= $half_tap} {
    puts "N_1mV from LAUNCH lies between 9 and 14, the lead is the same within half a tap, 1 mV lands by"
    puts "tap 13 at every corner, and TEND comes at least 0.3 ns after tap 16 at ss_cold."
}
