package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. meas track.tcl]
set scratch [makeDirectory track_scratch]

# A channel with t_dec = t50 + tau ln(50 mV / |dV|), taps every tap_delay
# after launch, and TEND a fixed time after the clock. The error steps at CLK fall.
proc write_track {path errors tau tap_delay args} {
    set options [dict merge {t50 300e-12 launch 250e-12 tend 2.3e-9 drop {}} $args]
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
        set decision [expr {$own == 0 ? 1.0 : [dict get $options t50] + $tau * log(0.05 / abs($own))}]
        if {$index in [dict get $options drop]} {
            set decision 1.0
        }
        set row [list $time [expr {$high * $supply}] $dv]
        lappend row [expr {$high && $phase >= $decision ? $supply : 0}]
        lappend row [expr {$high && $phase >= [dict get $options tend] ? $supply : 0}]
        set frozen [expr {min($phase, $decision)}]
        foreach tap {1 16} {
            lappend row [expr {$high && $phase >= [dict get $options launch] + ($tap - 1) * $tap_delay ? $supply : 0}]
        }
        for {set tap 1} {$tap <= 16} {incr tap} {
            lappend row [expr {$high && $frozen >= [dict get $options launch] + ($tap - 1) * $tap_delay ? $supply : 0}]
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

set errors {0.05 -0.05 0.01 -0.01 0.002 -0.002 0.001 -0.001 0 0}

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

test track-4 {the strobe margin is TEND after Q16} -body {
    format %.2f [dict get [summary_of margin $errors 100e-12 40e-12] q16_tend_ns]
} -result 1.45

test track-4b {without an undecided cycle the margin is taken from tap 16 alone} -body {
    set result [summary_of decided {0.05 -0.05 0.01 -0.001} 100e-12 40e-12]
    list [dict exists $result q16_tend_ns] [expr {abs([dict get $result tap16_tend_ns] - 1.45) < 0.02}]
} -result {0 1}

test track-5 {a missing decision edge inside the fit is refused} -body {
    summary_of dropped $errors 100e-12 40e-12 drop 2
} -returnCodes error -match glob -result {decision edge missing at +10.0 mV}

test track-6 {a missing trace is refused} -body {
    trace::read [file join $scratch absent.txt] $::track::columns
} -returnCodes error -match glob -result {*is missing}

cleanupTests
