package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. meas track.tcl]
set scratch [makeDirectory track_scratch]

# A channel with t_dec = t_sat + tau ln(knee / |dV|) below the knee and t_sat above it, taps every
# tap_delay after launch, and TEND a fixed time after the clock. The detector's DONE comes capture
# before the captured DONE, and LAUNCH at start_line. The error steps at CLK fall.
# Cycles listed in flip read the wrong sign, and negative cycles decide late_negative later.
# A rising edge two samples long, so that interpolation puts its mid-level exactly at rise.
proc edge {phase rise} {
    expr {1.2 * min(1.0, max(0.0, ($phase - $rise) / 20e-12 + 0.5))}
}

proc write_track {path errors tau tap_delay args} {
    set options [dict merge {t_sat 300e-12 knee 0.05 launch 250e-12 start_line 170e-12 capture 100e-12 tend 2.3e-9
        drop {} flip {} late_negative 0 late_tend {} no_launch {}} $args]
    set period 10e-9
    set start 5e-9
    set step 10e-12
    set supply 1.2
    set handle [open $path w]
    puts $handle "time $::track::columns"
    set stop [expr {$start + [llength $errors] * $period}]
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set time [expr {$i * $step}]
        set index [expr {min([llength $errors] - 1, max(0, int(floor(($time - $start) / $period))))}]
        set phase [expr {$time - $start - $index * $period}]
        set dv [lindex $errors [expr {min([llength $errors] - 1, max(0, int(floor(($time - $start + $period / 2) / $period))))}]]
        set own [lindex $errors $index]
        set high [expr {$phase >= 0 && $phase < $period / 2}]
        if {$own == 0 || $index in [dict get $options drop]} {
            set decision 1.0
        } else {
            set decision [expr {[dict get $options t_sat] + $tau * max(0.0, log([dict get $options knee] / abs($own)))}]
            if {$own < 0} {
                set decision [expr {$decision + [dict get $options late_negative]}]
            }
        }
        set positive [expr {($own > 0) != ($index in [dict get $options flip])}]
        set nearest [expr {floor(($time - $start + $period / 4) / $period)}]
        set local [expr {$time - $start - $nearest * $period}]
        set clock [expr {$nearest < 0 ? 0.0 : [edge $local 0] - [edge $local [expr {$period / 2}]]}]
        set row [list $time $clock $dv]
        lappend row [expr {$high * [edge $phase $decision]}] [expr {$high * $positive * [edge $phase $decision]}]
        set tend [expr {[dict exists [dict get $options late_tend] $index] ? [dict get [dict get $options late_tend] $index] : [dict get $options tend]}]
        lappend row [expr {$high * [edge $phase $tend]}]
        lappend row [expr {$high * [edge $phase [expr {$decision - [dict get $options capture]}]]}]
        lappend row [expr {$high * ($index in [dict get $options no_launch] ? 0 : [edge $phase [dict get $options start_line]])}]
        foreach tap {1 16} {
            lappend row [expr {$high * [edge $phase [expr {[dict get $options launch] + ($tap - 1) * $tap_delay}]]}]
        }
        for {set tap 1} {$tap <= 16} {incr tap} {
            set rise [expr {[dict get $options launch] + ($tap - 1) * $tap_delay}]
            lappend row [expr {$high && $rise < $decision ? [edge $phase $rise] : 0}]
        }
        puts $handle $row
    }
    close $handle
}

proc summary_of {name errors tau tap_delay args} {
    set path [file join $::scratch $name.txt]
    write_track $path $errors $tau $tap_delay {*}$args
    track::summary [track::cycles [trace::read $path $::track::columns]]
}

set errors {0.3 -0.3 0.05 -0.05 0.01 -0.01 0.002 -0.002 0.001 -0.001 0 0}

test track-1 {tau, tap delay and their ratio are returned} -body {
    set result [summary_of known $errors 100e-12 40e-12]
    list [expr {abs([dict get $result tau_ps] - 100) < 3}] [expr {abs([dict get $result t_d_ps] - 40) < 1}] \
        [expr {abs([dict get $result ratio] - 2.5) < 0.1}]
} -result {1 1 1}

test track-2 {a time constant twice as long is seen as such} -body {
    expr {abs([dict get [summary_of double $errors 200e-12 40e-12] tau_ps] - 200) < 5}
} -result 1

test track-3 {taps of 50 mV and 1 mV land where the decision falls} -body {
    set result [summary_of taps $errors 100e-12 40e-12]
    list [dict get $result tap_50mv] [dict get $result tap_1mv]
} -result {2 12}

test track-3b {t_sat, the knee and the tap delays to 1 mV follow the law} -body {
    set result [summary_of knee $errors 100e-12 40e-12 knee 0.02]
    list [expr {abs([dict get $result t_sat_ps] - 300) < 11}] [expr {abs([dict get $result v_knee_mv] - 20) < 1.5}] \
        [expr {abs([dict get $result n_1mv] - 2.5 * log(20)) < 0.3}]
} -result {1 1 1}

test track-3c {t_sat is the later polarity, in either order} -body {
    set first [summary_of late_a $errors 100e-12 40e-12 late_negative 50e-12]
    set second [summary_of late_b [lreplace $errors 0 1 -0.3 0.3] 100e-12 40e-12 late_negative 50e-12]
    list [expr {abs([dict get $first t_sat_ps] - 350) < 11}] [expr {abs([dict get $second t_sat_ps] - 350) < 11}]
} -result {1 1}

test track-3d {a 1 mV cycle read with the wrong sign is counted} -body {
    list [dict get [summary_of right $errors 100e-12 40e-12] wrong_signs] \
        [dict get [summary_of flipped $errors 100e-12 40e-12 flip 9] wrong_signs]
} -result {0 1}

test track-3e {the replica's lead is LAUNCH less the detector's DONE at 300 mV} -body {
    set result [summary_of lead $errors 100e-12 40e-12]
    list [format %.1f [dict get $result lead_ps]] [format %.2f [dict get $result n_1mv_launch]]
} -result {-30.0 13.03}

test track-3f {the lead averages both polarities, in either order} -body {
    set first [summary_of lead_a $errors 100e-12 40e-12 late_negative 50e-12 start_line 260e-12]
    set second [summary_of lead_b [lreplace $errors 0 1 -0.3 0.3] 100e-12 40e-12 late_negative 50e-12 start_line 260e-12]
    list [format %.1f [dict get $first lead_ps]] [format %.1f [dict get $second lead_ps]]
} -result {35.0 35.0}

test track-3g {n_1mv_launch counts from LAUNCH, not from t_sat} -body {
    set early [summary_of from_early $errors 100e-12 40e-12 start_line 100e-12]
    set late [summary_of from_late $errors 100e-12 40e-12 start_line 500e-12]
    list [format %.2f [dict get $early n_1mv_launch]] [format %.2f [dict get $late n_1mv_launch]] \
        [format %.2f [expr {[dict get $early n_1mv] - [dict get $late n_1mv]}]]
} -result {14.78 4.78 0.00}

test track-4 {the strobe margin is TEND after Q16 in a cycle that decides past tap 16} -body {
    format %.2f [dict get [summary_of margin [linsert $errors end 0.0001] 100e-12 40e-12] q16_tend_ns]
} -result 1.45

test track-4b {without a decided Q16 rise the margin is taken from tap 16 alone} -body {
    set result [summary_of decided $errors 100e-12 40e-12]
    list [dict exists $result q16_tend_ns] [expr {abs([dict get $result tap16_tend_ns] - 1.45) < 0.02}]
} -result {0 1}

test track-4c {CLK to TEND is read from the clock edge} -body {
    format %.2f [dict get [summary_of strobe $errors 100e-12 40e-12] clk_tend_ns]
} -result 2.30

test track-4d {CLK to TEND is the latest cycle's, in either order} -body {
    list [format %.2f [dict get [summary_of strobe_early $errors 100e-12 40e-12 late_tend {1 2.6e-9 9 2.4e-9}] clk_tend_ns]] \
        [format %.2f [dict get [summary_of strobe_late $errors 100e-12 40e-12 late_tend {1 2.4e-9 9 2.6e-9}] clk_tend_ns]]
} -result {2.60 2.60}

test track-5 {a missing decision edge inside the fit is refused} -body {
    summary_of dropped $errors 100e-12 40e-12 drop 4
} -returnCodes error -match glob -result {decision edge missing at +10.0 mV}

test track-5b {a missing 300 mV decision is refused} -body {
    summary_of dropped_sat $errors 100e-12 40e-12 drop 1
} -returnCodes error -match glob -result {decision edge missing at -300.0 mV}

test track-5c {a cycle without a LAUNCH edge is refused} -body {
    summary_of no_launch $errors 100e-12 40e-12 no_launch 3
} -returnCodes error -match glob -result {cycle at 35.00 ns has no TEND, LAUNCH, tap 1 or tap 16 edge}

test track-6 {a missing trace is refused} -body {
    trace::read [file join $scratch absent.txt] $::track::columns
} -returnCodes error -match glob -result {*is missing}

test track-7 {a garbled trace is refused} -body {
    set path [file join $scratch garbled.txt]
    set handle [open $path w]
    puts $handle "time $::track::columns"
    puts $handle [lrepeat [expr {[llength $::track::columns] + 1}] 0]
    puts $handle [lreplace [lrepeat [expr {[llength $::track::columns] + 1}] 1e-9] 3 3 nan?]
    close $handle
    trace::read $path $::track::columns
} -returnCodes error -match glob -result {*holds 'nan?'*}

cleanupTests
