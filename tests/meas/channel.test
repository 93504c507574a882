package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. meas channel.tcl]
source [file join $here synth.tcl]
set scratch [makeDirectory channel_scratch]

proc decode {name cycles} {
    set path [file join $::scratch $name.txt]
    synth::write $path $cycles
    channel::cycles [trace::read $path $channel::columns]
}

proc decode_path {path} {
    channel::cycles [trace::read $path $channel::columns]
}

proc staircase {} {
    set cycles {}
    foreach {dv mag} {-0.040 12 -0.020 10 -0.006 6 -0.002 3 0 0 0.002 3 0.006 6 0.020 10 0.040 12} {
        lappend cycles [synth::cycle $dv $mag]
    }
    return $cycles
}

# DECODING
test decode-1 {every cycle is read with its input and outputs} -body {
    set cycles [decode decode [list [synth::cycle 0.010 7] [synth::cycle -0.003 4]]]
    list [llength $cycles] [dict get [lindex $cycles 0] mag] [dict get [lindex $cycles 0] sign] \
        [format %.4f [dict get [lindex $cycles 1] dv]] [dict get [lindex $cycles 1] sign]
} -result {2 7 1 -0.0030 0}

test decode-3 {outputs are read at the CLK fall, before the latches clear} -body {
    set cycles [decode cleared [list [synth::cycle 0.010 7 clear 5.3e-9] [synth::cycle -0.003 4 clear 5.3e-9]]]
    list [dict get [lindex $cycles 0] mag] [dict get [lindex $cycles 0] sign] [dict get [lindex $cycles 1] mag]
} -result {7 1 4}

test decode-4 {outputs that clear before the CLK fall are read as cleared} -body {
    set cycles [decode early_clear [list [synth::cycle 0.010 7 clear 4.5e-9] [synth::cycle -0.003 4]]]
    list [dict get [lindex $cycles 0] mag] [dict get [lindex $cycles 0] sign]
} -result {0 0}

test decode-2 {MAG bits are weighted 8 4 2 1, not reversed} -body {
    dict get [lindex [decode bits [list [synth::cycle 0.010 1] [synth::cycle 0.010 1]]] 0] mag
} -result 1

# RAMP
test ramp-1 {an ordered staircase has no error} -body {
    dict get [channel::ramp [decode ramp [staircase]]] errors
} -result 0

test ramp-2 {a wrong sign at 6 mV is one error} -body {
    set cycles [staircase]
    lset cycles 6 [synth::cycle 0.006 6 sign 0]
    dict get [channel::ramp [decode ramp_sign $cycles]] errors
} -result 1

test ramp-3 {a wrong sign below 5 mV from a 3 mV offset is not judged} -body {
    set cycles {}
    foreach {dv sign mag} {-0.006 0 6 -0.002 0 4 0 0 3 0.002 0 1 0.006 1 2 0.020 1 8} {
        lappend cycles [synth::cycle $dv $mag sign $sign decide 1e-9]
    }
    dict get [channel::ramp [decode ramp_small $cycles]] errors
} -result 0

test ramp-3b {a sign that flips back below 5 mV puts the code out of order} -body {
    set cycles [staircase]
    lset cycles 5 [synth::cycle 0.002 1 sign 0]
    dict get [channel::ramp [decode ramp_flip $cycles]] errors
} -result 1

test ramp-4 {a code out of order is an error} -body {
    set cycles [staircase]
    lset cycles 7 [synth::cycle 0.020 5]
    dict get [channel::ramp [decode ramp_order $cycles]] errors
} -result 1

test ramp-5 {a cycle without TEND leaves VALID low and is an error} -body {
    set cycles [staircase]
    lset cycles 2 [synth::cycle -0.006 6 tend none]
    dict get [channel::ramp [decode ramp_tend $cycles]] errors
} -result 1

test ramp-6 {a cycle whose decision edge is missing at 20 mV is an error} -body {
    set cycles [staircase]
    lset cycles 1 [synth::cycle -0.020 10 decide none]
    dict get [channel::ramp [decode ramp_edge $cycles]] errors
} -result 1

# SIGN
test sign-1 {exactly 5 mV of either polarity is judged} -body {
    set cycles [list [synth::cycle 0.005 5] [synth::cycle -0.005 5 sign 1] [synth::cycle -0.050 12] [synth::cycle 0.005 5 sign 0]]
    dict get [channel::sign [decode sign $cycles]] errors
} -result 2

# SWEEP
proc sweep_cycles {trip positive negative} {
    set cycles {}
    foreach size {0.001 0.004 0.016 0.050} mag $positive {
        lappend cycles [synth::cycle [expr {$trip + $size}] $mag]
    }
    foreach size {0.001 0.004 0.016 0.050} mag $negative {
        lappend cycles [synth::cycle [expr {$trip - $size}] $mag sign 0]
    }
    return $cycles
}

test sweep-1 {codes and reversals from the trip point} -body {
    set result [channel::sweep [decode sweep [sweep_cycles 0.002 {2 5 8 11} {1 4 8 11}]] 0.002]
    list [dict get $result reversals] [dict get $result codes]
} -result {0 4}

test sweep-2 {the polarity with fewer codes sets the count, in either order} -body {
    set first [channel::sweep [decode sweep_a [sweep_cycles 0 {2 5 8 11} {2 2 8 8}]] 0]
    set second [channel::sweep [decode sweep_b [sweep_cycles 0 {2 2 8 8} {2 5 8 11}]] 0]
    list [dict get $first codes] [dict get $second codes]
} -result {2 2}

test sweep-3 {a falling MAG is a reversal} -body {
    dict get [channel::sweep [decode sweep_c [sweep_cycles 0 {2 5 4 11} {1 4 8 11}]] 0] reversals
} -result 1

test sweep-4 {errors are taken from the trip point, not from zero} -body {
    set cycles [sweep_cycles 0.003 {2 5 8 11} {1 4 8 11}]
    list [dict get [channel::sweep [decode sweep_d $cycles] 0.003] reversals] \
        [dict get [channel::sweep [decode sweep_e $cycles] 0] reversals]
} -result {0 1}

test sweep-5 {the cycle at the trip point, where the search ran, is not judged} -body {
    set cycles [linsert [sweep_cycles 0.002 {2 5 8 11} {1 4 8 11}] 0 [synth::cycle 0.00201 9 sign 0]]
    set result [channel::sweep [decode sweep_f $cycles] 0.002]
    list [dict get $result reversals] [dict get $result codes]
} -result {0 4}

# SWEEP BENCH: SEARCH, SWEEP AND RECOVERY IN ONE TRACE
# A record of 12 steps and 4 checks stands for 16 search cycles.
proc sweep_bench {name trip recovery {shift 0}} {
    set record [file join $::scratch $name.record]
    synth::record $record $trip 12 0.02
    set cycles {}
    for {set k 0} {$k < 16 + $shift} {incr k} {
        lappend cycles [synth::cycle [expr {$trip + 0.0005}] 0]
    }
    lappend cycles {*}[sweep_cycles $trip {2 5 8 11} {1 4 8 11}]
    foreach {dv sign} $recovery {
        lappend cycles [synth::cycle $dv 6 sign $sign]
    }
    set path [file join $::scratch $name.txt]
    synth::write $path $cycles
    list $path $record
}

test sweep-6 {the bench prints its trip point, reversals, codes and recovery errors} -body {
    lassign [sweep_bench bench 0.0012 {-0.05 0 0.001 1 0.05 1 -0.001 0}] path record
    channel::main [list sweep $path $record]
} -match regexp -output {trip_mv = 1\.(19|20)\d*\nreversals = 0\ncodes = 4\nrecovery_errors = 0\n$}

test sweep-7 {a wrong sign after a large error counts, after either polarity} -body {
    lassign [sweep_bench after_negative 0 {-0.05 0 0.001 0 0.05 1 -0.001 0}] path record
    set first [channel::recovery [lindex [channel::sweep_parts [decode_path $path] [search::read $record]] 1]]
    lassign [sweep_bench after_positive 0 {-0.05 0 0.001 1 0.05 1 -0.001 1}] path record
    set second [channel::recovery [lindex [channel::sweep_parts [decode_path $path] [search::read $record]] 1]]
    list [dict get $first errors] [dict get $second errors]
} -result {1 1}

test sweep-8 {search cycles are kept out of the sweep} -body {
    lassign [sweep_bench parts 0.002 {-0.05 0 0.001 1 0.05 1 -0.001 0}] path record
    lassign [channel::sweep_parts [decode_path $path] [search::read $record]] swept recovered
    list [llength $swept] [llength $recovered] [format %.4f [dict get [lindex $swept 0] dv]]
} -result {8 4 0.0030}

test sweep-9 {a trace whose parts are shifted by one cycle is refused} -body {
    lassign [sweep_bench shifted 0 {-0.05 0 0.001 1 0.05 1 -0.001 0 0.002 1} 0] path record
    channel::sweep_parts [decode_path $path] [search::read $record]
} -returnCodes error -match glob -result {recovery cycle holds*}

test sign-2 {a sign trace that does not hold 100 cycles is refused} -body {
    set path [file join $scratch sign_short.txt]
    synth::write $path [list [synth::cycle 0.005 5] [synth::cycle -0.005 5]]
    channel::main [list sign $path]
} -returnCodes error -match glob -result {sign trace holds 2 cycles, not 100}

# LATENCY
test latency-1 {ready time is the TEND of the slowest cycle} -setup {
    synth::write [file join $scratch lat.txt] [list [synth::cycle 0.001 3] [synth::cycle 0 0] [synth::cycle -0.001 3]]
} -body {
    set table [trace::read [file join $scratch lat.txt] $channel::columns]
    expr {abs([dict get [channel::latency $table [channel::cycles $table]] ready_ns] - 2.30) < 0.02}
} -result 1

proc latency_of {name cycles} {
    set path [file join $::scratch $name.txt]
    synth::write $path $cycles
    set table [trace::read $path $channel::columns]
    channel::latency $table [channel::cycles $table]
}

test latency-2 {the worst cycle wins in either order} -body {
    set first [latency_of lat_a [list [synth::cycle 0.001 3 tend 2.0e-9] [synth::cycle -0.001 3 tend 3.0e-9]]]
    set second [latency_of lat_b [list [synth::cycle 0.001 3 tend 3.0e-9] [synth::cycle -0.001 3 tend 2.0e-9]]]
    list [expr {abs([dict get $first ready_ns] - 3.0) < 0.02}] [expr {abs([dict get $second ready_ns] - 3.0) < 0.02}]
} -result {1 1}

test latency-3 {a trace with a wrong sign at 1 mV never gets ready} -body {
    dict get [latency_of lat_sign [list [synth::cycle 0.001 3] [synth::cycle -0.001 3 sign 1]]] missed
} -result 2

test latency-4 {a cycle without TEND never gets ready} -body {
    dict get [latency_of lat_tend [list [synth::cycle 0.001 3] [synth::cycle 0 0 tend none]]] missed
} -result 2

test latency-5 {a zero input reads MAG 0 with either sign} -body {
    set result [latency_of lat_zero [list [synth::cycle 0 0 sign 1 decide 2.2e-9 tend 2.6e-9] \
        [synth::cycle 0.001 3] [synth::cycle 0 0 sign 0]]]
    list [dict get $result missed] [expr {abs([dict get $result ready_ns] - 2.6) < 0.02}]
} -result {{} 1}

test latency-6 {a zero input with a nonzero MAG never gets ready, in either sign} -body {
    list [dict get [latency_of lat_zero_mag1 [list [synth::cycle 0.001 3] [synth::cycle 0 2 sign 1 decide 1.9e-9]]] missed] \
        [dict get [latency_of lat_zero_mag0 [list [synth::cycle 0 1] [synth::cycle -0.001 3]]] missed]
} -result {2 1}

test latency-7 {a 1 mV cycle without a decision edge never gets ready} -body {
    dict get [latency_of lat_edge [list [synth::cycle 0.001 3] [synth::cycle -0.001 0 decide none]]] missed
} -result 2

test latency-8 {CLK to TEND is the latest first TEND, in either order} -body {
    set first [latency_of tend_a [list [synth::cycle 0.001 3 tend 2.0e-9] [synth::cycle -0.001 3 tend 3.4e-9]]]
    set second [latency_of tend_b [list [synth::cycle 0.001 3 tend 3.4e-9] [synth::cycle -0.001 3 tend 2.0e-9]]]
    list [expr {abs([dict get $first tend_ns] - 3.4) < 0.02}] [expr {abs([dict get $second tend_ns] - 3.4) < 0.02}] \
        [dict get $first untimed]
} -result {1 1 {}}

test latency-9 {a cycle without TEND leaves CLK to TEND undecided} -body {
    dict get [latency_of tend_none [list [synth::cycle 0.001 3] [synth::cycle 0 0 tend none]]] untimed
} -result 2

test latency-10 {the bench prints its CLK to TEND} -body {
    set path [file join $scratch tend_print.txt]
    synth::write $path [list [synth::cycle 0.001 3 tend 2.5e-9] [synth::cycle 0 0]]
    channel::main [list latency $path]
} -match regexp -output {ready_ns = 2\.5\d*\ntend_ns = 2\.5\d*\n$}

test latency-11 {the bench prints no CLK to TEND when a TEND is missing} -body {
    set path [file join $scratch tend_lost.txt]
    synth::write $path [list [synth::cycle 0.001 3] [synth::cycle 0 0 tend none]]
    channel::main [list latency $path]
} -match regexp -output {had no TEND, so tend_ns is not printed\n$}

# LATENCY OVER THE ZERO BAND
# Records of two +5 mV leads and two judged cycles, read with decode delays of 1000 ps from
# Q, 900 ps from DONE, 350 ps from SIGN and 600 ps from TEND to VALID.
set band_cases [file join $here .. cases band]

proc band_of {name} {
    global band_cases
    channel::band [trace::read [file join $band_cases $name.txt] [concat $channel::columns $channel::band_inputs]] \
        [decode_table::read [file join $band_cases decode_delay.txt]]
}

proc band_ready {result} {
    lmap line [dict get $result report] {regexp -inline {ready \S+ ns by \S+} $line}
}

test band-1 {the latest input plus its decode sets the ready time, TEND plus VALID's when earlier} -body {
    set result [band_of late]
    list [format %.3f [dict get $result ready_ns]] [band_ready $result] [dict get $result missed]
} -result {4.500 {{{ready 3.800 ns by TEND}} {{ready 4.500 ns by done}}} {}}

test band-2 {cycles with a counted move after TEND, and the latest such move} -body {
    set result [band_of late]
    list [dict get $result after_tend] [format %.1f [dict get $result latest_after_ps]]
} -result {1 400.0}

test band-3 {each late input is printed with its time after TEND} -body {
    lindex [dict get [band_of late] report] 1
} -match glob -result {cycle 4 dV +2.5 uV: TEND 3.200 ns, SIGN_O 1 MAG 0 VALID 1, after TEND q1 +100 ps, *, q15 +100 ps, q16 +200 ps, done +400 ps, ready 4.500 ns by done}

test band-4 {SIGN counts only in a cycle whose captured DONE rises} -body {
    set result [band_of masked]
    list [band_ready $result] [dict get $result after_tend] [format %.1f [dict get $result latest_after_ps]]
} -result {{{{ready 3.800 ns by TEND}} {{ready 4.250 ns by sign}}} 1 700.0}

test band-5 {a latch that sets after the CLK fall counts, its clear does not} -body {
    set result [band_of after_fall]
    list [format %.3f [dict get $result ready_ns]] [lindex [band_ready $result] 1]
} -result {6.300 {{ready 6.300 ns by q16}}}

test band-6 {a missing CLK pulse fails} -body {
    band_of no_clock
} -returnCodes error -match glob -result {CLK rises at 15.000 and 35.000 ns are not one period apart}

test band-7 {a judged cycle without TEND fails} -body {
    band_of no_tend
} -returnCodes error -result {cycle 4 at +2.5 uV has no TEND before the CLK fall}

test band-8 {a trace that does not start with a +5 mV lead fails} -body {
    band_of shifted
} -returnCodes error -match glob -result {cycles 1 and 2 hold -1.0000 and +5.0000 mV, not a +5 mV lead*}

test band-9 {a wrong sign at 1 mV withholds every figure} -setup {
    set saved $channel::band_cycles
    set channel::band_cycles 4
} -body {
    channel::main [list band [file join $band_cases wrong_sign.txt] [file join $band_cases decode_delay.txt]]
} -cleanup {
    set channel::band_cycles $saved
} -match regexp -output {ready 3\.800 ns by TEND: wrong sign\n.*cycles 2 did not read their expected outputs, so no figure is printed\n$}

test band-10 {the bench prints its figures} -setup {
    set saved $channel::band_cycles
    set channel::band_cycles 4
} -body {
    channel::main [list band [file join $band_cases late.txt] [file join $band_cases decode_delay.txt]]
} -cleanup {
    set channel::band_cycles $saved
} -match regexp -output {\nready_ns = 4\.5000\nafter_tend = 1\nlatest_after_tend_ps = 400\.0\n$}

test band-11 {a trace that does not hold the bench's cycles fails} -body {
    channel::main [list band [file join $band_cases late.txt] [file join $band_cases decode_delay.txt]]
} -returnCodes error -result {band trace holds 4 cycles, not 58}

test band-12 {a record without the SIGN column fails} -body {
    band_of no_sign
} -returnCodes error -match glob -result {*has no column sign}

test band-13 {a garbled record fails} -body {
    band_of garbled
} -returnCodes error -match glob -result {*holds '0.6.1' in column*}

test band-14 {a missing decode table fails} -body {
    channel::main [list band [file join $band_cases late.txt] [file join $band_cases no_table.txt]]
} -returnCodes error -match glob -result {decode table * is missing}

# BAD INPUT
test input-1 {a missing trace is refused} -body {
    trace::read [file join $scratch absent.txt] $channel::columns
} -returnCodes error -match glob -result {*is missing}

test input-2 {a missing column is refused} -body {
    set path [file join $scratch short.txt]
    synth::write $path [list [synth::cycle 0.01 7]] {clk dvin done tend sign_o mag3 mag2 mag1 mag0}
    trace::read $path $channel::columns
} -returnCodes error -match glob -result {*no column valid}

test input-3 {a garbled number is refused} -body {
    trace::read [file join $here .. cases garbled_trace.txt] $channel::columns
} -returnCodes error -match glob -result {*holds*}

test input-4 {a trace with no clock edge is refused} -body {
    set path [file join $scratch flat.txt]
    set handle [open $path w]
    puts $handle "time clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid"
    foreach time {0 1e-9 2e-9} {
        puts $handle "$time 0 0 0 0 0 0 0 0 0 0"
    }
    close $handle
    channel::cycles [trace::read $path $channel::columns]
} -returnCodes error -match glob -result {*too small to be a clock}

cleanupTests
