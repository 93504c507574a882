package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. meas model.tcl]
set cases [file join $here .. cases]
set scratch [makeDirectory model_scratch]

# SYNTHETIC RECORDS
# Edges are two samples long, so that interpolation puts their mid-level exactly at the
# given time. The cycle index takes a small margin, so a sample on a cycle boundary is not
# put in the cycle before by rounding. Cycles start at 5 ns, one every 10 ns, and the input steps at the CLK fall.
proc edge {phase rise} {
    expr {1.2 * min(1.0, max(0.0, ($phase - $rise) / 20e-12 + 0.5))}
}

proc law {size tau t_sat knee} {
    expr {$size >= $knee ? $t_sat : $t_sat + $tau * log($knee / $size)}
}

# Comparator run: a warm-up cycle and then the errors. A cycle listed in flip shows the
# other sign, and one listed in drop never decides.
proc write_comp {path errors tau t_sat knee v0 args} {
    set options [dict merge {flip {} drop {}} $args]
    set errors [linsert $errors 0 -0.05]
    set handle [open $path w]
    puts $handle "time clk dvin decided sign"
    set stop [expr {5e-9 + [llength $errors] * 10e-9}]
    for {set i 0} {$i * 10e-12 <= $stop} {incr i} {
        set time [expr {$i * 10e-12}]
        set index [expr {min([llength $errors] - 1, max(0, int(floor(($time - 5e-9) / 10e-9 + 1e-6))))}]
        set phase [expr {$time - 5e-9 - $index * 10e-9}]
        set dv [lindex $errors [expr {min([llength $errors] - 1, max(0, int(floor($time / 10e-9 + 1e-6))))}]]
        set own [lindex $errors $index]
        set high [expr {$phase >= 0 && $phase < 5e-9}]
        set decision [law [expr {abs($own - $v0)}] $tau $t_sat $knee]
        if {$index in [dict get $options drop]} {
            set decision 1.0
        }
        set positive [expr {($own > $v0) != ($index in [dict get $options flip])}]
        set clock [expr {$time < 5e-9 ? 0.0 : [edge $phase 0] - [edge $phase 5e-9]}]
        set decided [expr {$high * [edge $phase $decision]}]
        puts $handle [list $time $clock $dv $decided [expr {$positive * $decided}]]
    }
    close $handle
}

# Line run: tap k at launch + k t_d, TEND a fixed time after CLK, and DONE at the times
# given for each cycle after the warm-up cycles and the one that times the taps (empty: no
# DONE). Tap k is captured when it rises before DONE plus the capture point, DONEQ and Q
# follow DONE by a fixed delay.
# A cycle listed in bubble, counted in dones from 0, drops the capture of tap 2.
proc write_line {path launch t_d capture dones args} {
    set options [dict merge {tend 3.2e-9 delay 250e-12 bubble {}} $args]
    set lead [expr {$::model::line_warm_up + 1}]
    set dones [linsert $dones 0 {*}[lrepeat $lead {}]]
    set handle [open $path w]
    puts $handle "time [join $::model::line_columns]"
    set stop [expr {5e-9 + [llength $dones] * 10e-9}]
    for {set i 0} {$i * 10e-12 <= $stop} {incr i} {
        set time [expr {$i * 10e-12}]
        set index [expr {min([llength $dones] - 1, max(0, int(floor(($time - 5e-9) / 10e-9 + 1e-6))))}]
        set phase [expr {$time - 5e-9 - $index * 10e-9}]
        set high [expr {$phase >= 0 && $phase < 5e-9}]
        set clock [expr {$time < 5e-9 ? 0.0 : [edge $phase 0] - [edge $phase 5e-9]}]
        set done [lindex $dones $index]
        set row [list $time $clock]
        if {$done eq ""} {
            lappend row 0.0 0.0
        } else {
            lappend row [expr {$high * [edge $phase $done]}] [expr {$high * [edge $phase [expr {$done + [dict get $options delay]}]]}]
        }
        lappend row [expr {$high * [edge $phase [dict get $options tend]]}]
        for {set k 1} {$k <= 16} {incr k} {
            lappend row [expr {$high * [edge $phase [expr {$launch + $k * $t_d}]]}]
        }
        for {set k 1} {$k <= 16} {incr k} {
            set held [expr {$done ne "" && $launch + $k * $t_d < $done + $capture}]
            if {$k == 2 && $index - $lead in [dict get $options bubble]} {
                set held 0
            }
            lappend row [expr {$held ? $high * [edge $phase [expr {$done + [dict get $options delay]}]] : 0.0}]
        }
        puts $handle $row
    }
    close $handle
}

set errors {0.3 -0.3 0.1 -0.1 0.05 -0.05 0.02 -0.02 0.01 -0.01 0.005 -0.005 0.002 -0.002 0.001 -0.001}

proc comp_fit {name args} {
    set path [file join $::scratch $name.txt]
    write_comp $path $::errors {*}$args
    model::fit_law [model::decisions [trace::read $path $::model::comp_columns]]
}

proc line_fit {name args} {
    set path [file join $::scratch $name.txt]
    write_line $path {*}$args
    model::fit_line [model::line_cycles [trace::read $path $::model::line_columns]]
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# DECISION LAW
test model-1 {tau, t_sat and V_knee come back within 1 %} -body {
    set fit [comp_fit known 150e-12 2.2e-9 0.08 0.0]
    list [near [dict get $fit tau] 150e-12 0.01] [near [dict get $fit t_sat] 2.2e-9 0.01] \
        [near [dict get $fit v_knee] 0.08 0.01]
} -result {1 1 1}

test model-1b {a time constant twice as long and a lower knee are seen as such} -body {
    set fit [comp_fit double 300e-12 2.2e-9 0.03 0.0]
    list [near [dict get $fit tau] 300e-12 0.01] [near [dict get $fit v_knee] 0.03 0.01]
} -result {1 1}

test model-1c {the comparator's own trip point is taken out, on either side} -body {
    set above [comp_fit above 150e-12 2.2e-9 0.08 0.2e-3]
    set below [comp_fit below 150e-12 2.2e-9 0.08 -0.2e-3]
    list [expr {abs([dict get $above v0] - 0.2e-3) < 5e-6}] [near [dict get $above tau] 150e-12 0.01] \
        [expr {abs([dict get $below v0] + 0.2e-3) < 5e-6}] [near [dict get $below tau] 150e-12 0.01]
} -result {1 1 1 1}

test model-1h {a law that holds up to the largest input puts the knee there} -body {
    set fit [comp_fit unbent 150e-12 2.2e-9 0.6 0.0]
    set largest [tcl::mathfunc::max {*}[lmap error $::errors {expr {abs($error)}}]]
    list [near [dict get $fit tau] 150e-12 0.01] [near [dict get $fit v_knee] $largest 0.001] \
        [near [dict get $fit t_sat] [law $largest 150e-12 2.2e-9 0.6] 0.01]
} -result {1 1 1}

test model-1d {a decision of the other sign is refused} -body {
    comp_fit swapped 150e-12 2.2e-9 0.08 0.0 flip 15
} -returnCodes error -match glob -result {cycle 15 at +1.000 mV decided with the other sign}

test model-1e {a missing decision edge is refused} -body {
    comp_fit dropped 150e-12 2.2e-9 0.08 0.0 drop 9
} -returnCodes error -match glob -result {decision edge missing at +10.000 mV}

test model-1f {a garbled comparator record is refused} -body {
    model::decisions [trace::read [file join $cases garbled_comp.txt] $model::comp_columns]
} -returnCodes error -match glob -result {*holds 'x'*}

test model-1g {a missing comparator record is refused} -body {
    trace::read [file join $scratch absent.txt] $model::comp_columns
} -returnCodes error -match glob -result {*is missing}

# LINE AND CAPTURE
# DONE times put the capture point at 2.6 ns - DONE + c from tap to tap. The capture point
# c = 180 ps, so a launch of 2.0 ns gives T_LAUNCH = 2.0 ns - t_d - c.
test model-2 {t_d, T_LAUNCH, T_TEND and the delays after DONE come back} -body {
    set fit [line_fit known 2.0e-9 50e-12 180e-12 {2.31e-9 2.29e-9 2.275e-9 2.318e-9}]
    list [near [dict get $fit t_d] 50e-12 0.002] [expr {abs([dict get $fit t_launch] - 1.77e-9) < 6e-12}] \
        [expr {abs([dict get $fit t_tend] - 3.2e-9) < 1e-12}] [expr {abs([dict get $fit t_doneq] - 250e-12) < 1e-12}] \
        [expr {abs([dict get $fit t_capture] - 250e-12) < 1e-12}] [expr {[dict get $fit capture_span] < 12e-12}]
} -result {1 1 1 1 1 1}

test model-2b {a later capture point moves T_LAUNCH earlier by as much} -body {
    set early [line_fit early 2.0e-9 50e-12 180e-12 {2.31e-9 2.29e-9 2.275e-9 2.318e-9}]
    set late [line_fit late 2.0e-9 50e-12 280e-12 {2.21e-9 2.19e-9 2.175e-9 2.218e-9}]
    expr {abs([dict get $early t_launch] - [dict get $late t_launch] - 100e-12) < 10e-12}
} -result 1

test model-2c {a tap delay twice as long is seen as such} -body {
    near [dict get [line_fit slow 2.0e-9 100e-12 180e-12 {2.61e-9 2.55e-9}] t_d] 100e-12 0.002
} -result 1

test model-2d {a bubble in the captured taps is refused} -body {
    line_fit bubble 2.0e-9 50e-12 180e-12 {2.31e-9 2.29e-9} bubble 0
} -returnCodes error -match glob -result {Q3 is high above a low Q*}

test model-2e {capture cycles that bound the capture point from one side only are refused} -body {
    line_fit one_side 2.0e-9 50e-12 180e-12 {1.0e-9 1.1e-9}
} -returnCodes error -match glob -result {*from both sides}

test model-2f {a garbled line record is refused} -body {
    model::line_cycles [trace::read [file join $cases garbled_line.txt] $model::line_columns]
} -returnCodes error -match glob -result {*has no column*}

# CODE ERROR
proc reading {sign mag valid} {
    dict create sign $sign mag $mag valid $valid
}

test model-3 {the largest difference is found, whichever side is larger} -body {
    set errors {0.01 -0.01 0.001}
    set channel [list [reading 1 5 1] [reading 0 5 1] [reading 1 1 1]]
    set model [list [reading 1 6 1] [reading 0 3 1] [reading 1 1 1]]
    list [dict get [model::code_error $errors $channel $model] code_error] \
        [dict get [model::code_error $errors $model $channel] code_error]
} -result {2 2}

test model-3b {a sign apart costs the two magnitudes, in either order} -body {
    set errors {0.01 -0.01}
    set right [list [reading 1 5 1] [reading 0 5 1]]
    set wrong [list [reading 1 5 1] [reading 1 5 1]]
    list [dict get [model::code_error $errors $right $wrong] code_error] \
        [dict get [model::code_error $errors $wrong $right] code_error] \
        [dict get [model::code_error $errors $right $right] code_error]
} -result {10 10 0}

test model-3c {a lost VALID counts as a large error} -body {
    set errors {0.01}
    dict get [model::code_error $errors [list [reading 1 5 0]] [list [reading 1 5 1]]] code_error
} -result 16

test model-3d {the zero bin and a decision past every tap are the same code} -body {
    set errors {0.01 0.001}
    set channel [list [reading 1 5 1] [reading 0 0 1]]
    set model [list [reading 1 5 1] [reading 1 0 1]]
    list [dict get [model::code_error $errors $channel $model] code_error] \
        [dict get [model::code_error $errors $model $channel] code_error]
} -result {0 0}

test model-3f {a sweep with a code at fewer than half its errors counts as a large error} -body {
    set errors {0.01 0.002 0.001}
    set readings [list [reading 1 5 1] [reading 0 0 1] [reading 0 0 1]]
    list [dict get [model::code_error $errors $readings $readings] code_error] \
        [dict get [model::code_error [lrange $errors 0 1] [lrange $readings 0 1] [lrange $readings 0 1]] code_error]
} -result {16 0}

test model-3e {the reading error takes the larger difference, in either order, and a sign apart} -body {
    set errors {0.01 -0.01}
    set channel [list [reading 1 5 1] [reading 0 5 1]]
    set model [list [reading 1 7 1] [reading 0 4 1]]
    set apart [list [reading 0 5 1] [reading 0 5 1]]
    list [dict get [model::code_error $errors $channel $model] reading_error] \
        [dict get [model::code_error $errors $model $channel] reading_error] \
        [dict get [model::code_error $errors $channel $apart] reading_error]
} -result {2 2 16}

# TRIP POINT SEARCH
# Three steps over +-0.3 mV around 0.1 mV. A step below the trip point decides for OUTN.
proc write_search {path trip args} {
    set options [dict merge {swap 0} $args]
    set low -0.2e-3
    set high 0.4e-3
    set lines [list "supply 1.2" "range $low $high"]
    for {set step 1} {$step <= 3} {incr step} {
        set input [expr {($low + $high) / 2.0}]
        set above [expr {($input > $trip) != ($step == [dict get $options swap])}]
        lappend lines [format "step %d %.7g %s" $step $input [expr {$above ? "1.15 0.002" : "0.002 1.15"}]]
        if {$input > $trip} {
            set high $input
        } else {
            set low $input
        }
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc trip_of {name trip args} {
    set path [file join $::scratch $name.txt]
    write_search $path $trip {*}$args
    model::trip [search::read $path] 3
}

test model-5 {the trip point comes back within half a step} -body {
    list [expr {abs([trip_of known 0.13e-3] - 0.13e-3) < 40e-6}] [expr {abs([trip_of lower 0.03e-3] - 0.03e-3) < 40e-6}]
} -result {1 1}

test model-5b {a search whose input does not follow its decisions is refused} -body {
    trip_of swapped 0.13e-3 swap 1
} -returnCodes error -match glob -result {step 2 applied*}

test model-5c {a trip point at either end of the range is refused} -body {
    list [catch {trip_of high 0.39e-3} high] [catch {trip_of low -0.19e-3} low] $high $low
} -match glob -result {1 1 {*end of the search range} {*end of the search range}}

test model-5d {a garbled search record is refused} -body {
    model::trip [search::read [file join $cases garbled_search.txt]] 3
} -returnCodes error -match glob -result {search record line*}

test model-5e {a record with another number of steps is refused} -body {
    set path [file join $scratch steps.txt]
    write_search $path 0.13e-3
    model::trip [search::read $path] 4
} -returnCodes error -result {search record holds 3 steps, not 4}

# MODEL OUTPUT
test model-4 {model codes are read} -body {
    set path [file join $scratch codes.txt]
    set handle [open $path w]
    puts $handle "code 0.0100000 1 5 1\ncode -0.0100000 0 6 1\nsweep_tb.sv:73: \$finish called"
    close $handle
    lmap reading [model::read_codes $path 2] {dict get $reading mag}
} -result {5 6}

test model-4b {a garbled model output is refused} -body {
    model::read_codes [file join $cases garbled_model_codes.txt] 3
} -returnCodes error -match glob -result {model output line is not understood*}

test model-4c {a short model output is refused} -body {
    set path [file join $scratch short.txt]
    set handle [open $path w]
    puts $handle "code 0.0100000 1 5 1"
    close $handle
    model::read_codes $path 2
} -returnCodes error -result {model output holds 1 cycles, not 2}

test model-4d {a missing model output is refused} -body {
    model::read_codes [file join $scratch absent_codes.txt] 2
} -returnCodes error -match glob -result {*is missing}

cleanupTests
