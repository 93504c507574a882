package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. meas search.tcl]
source [file join $here synth.tcl]
set scratch [makeDirectory search_scratch]

proc trip_of {name trip args} {
    set path [file join $::scratch $name.txt]
    synth::record $path $trip 12 0.02 {*}$args
    search::trip [search::read $path]
}

test search-1 {a 3 mV trip point is returned within 0.1 mV} -body {
    expr {abs([trip_of known 0.003] - 0.003) < 1e-4}
} -result 1

test search-2 {a negative trip point keeps its sign} -body {
    expr {abs([trip_of negative -0.0017] + 0.0017) < 1e-4}
} -result 1

test search-3 {a search that moves the wrong way is refused} -body {
    trip_of swapped 0.003 swap 1
} -returnCodes error -match glob -result {step 2 applied*}

test search-4 {a step whose outputs never split is refused} -body {
    trip_of tie 0.003 tie 5
} -returnCodes error -match glob -result {decision edge missing at step 5*}

test search-5 {a repeated check that decides differently is refused} -body {
    trip_of recheck 0.003 recheck 0
} -returnCodes error -match glob -result {check 3*decided the other way}

test search-9 {a trip point beyond the search range is refused, either side} -body {
    list [catch {trip_of above 0.025} above] [catch {trip_of below -0.025} below] $above $below
} -match glob -result {1 1 {*end of the search range} {*end of the search range}}

test search-10 {a step still regenerating at the read counts by its side, either way} -body {
    set results {}
    foreach {name outp outn} {falling 0.066 0.578 rising 0.578 0.066} {
        set path [file join $scratch $name.txt]
        synth::record $path 0.003 12 0.02
        set handle [open $path r]
        set lines [split [string trim [read $handle]] "\n"]
        close $handle
        set step [lindex $lines 2]
        lset lines 2 [lreplace $step 3 4 $outp $outn]
        set handle [open $path w]
        puts $handle [join $lines "\n"]
        close $handle
        lappend results [catch {search::trip [search::read $path]} message] $message
    }
    list [lindex $results 0] [expr {abs([lindex $results 1] - 0.003) < 1e-4}] \
        [lindex $results 2] [string match {*step 2 applied*} [lindex $results 3]]
} -result {0 1 1 1}

test search-11 {a step split by less than the step share counts only near the trip point} -body {
    set results {}
    foreach {name step} {near 12 far 4} {
        set path [file join $scratch slow_$name.txt]
        synth::record $path 0.003 12 0.02
        set handle [open $path r]
        set lines [split [string trim [read $handle]] "\n"]
        close $handle
        set line [lindex $lines [expr {$step + 1}]]
        set outp [expr {[lindex $line 3] > [lindex $line 4] ? 0.370 : 0.342}]
        set outn [expr {0.712 - $outp}]
        lset lines [expr {$step + 1}] [lreplace $line 3 4 $outp $outn]
        set handle [open $path w]
        puts $handle [join $lines "\n"]
        close $handle
        lappend results [catch {search::trip [search::read $path]} message] $message
    }
    list [lindex $results 0] [expr {abs([lindex $results 1] - 0.003) < 1e-4}] \
        [lindex $results 2] [string match {decision edge missing at step 4*} [lindex $results 3]]
} -result {0 1 1 1}

test search-6 {a missing record is refused} -body {
    search::read [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*is missing}

test search-7 {a garbled record is refused} -body {
    search::read [file join $here .. cases garbled_search.txt]
} -returnCodes error -match glob -result {*holds*}

test search-8 {a record with no steps is refused} -body {
    set path [file join $scratch empty.txt]
    set handle [open $path w]
    puts $handle "supply 1.2\nrange -0.02 0.02"
    close $handle
    search::read $path
} -returnCodes error -match glob -result {*has no steps}

cleanupTests
