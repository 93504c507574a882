package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. meas cell_ratio.tcl]
set cases [file join $here .. cases cell_ratio]

proc delays {name} {
    global cases
    cell_ratio::delays [file join $cases $name]
}

proc corners {name} {
    global cases
    cell_ratio::corners [file join $cases $name]
}

# DELAYS OF ONE RUN
test cell_ratio-1 {both delays of a run, each from its own edge} -body {
    delays ss_hot.txt
} -result {rise 1078.4 fall 1400.39}

test cell_ratio-2 {the other corner's run} -body {
    delays ss_cold.txt
} -result {rise 1075.32 fall 1408.45}

# RATIO
test cell_ratio-3 {the falling edge is the worse} -body {
    set result [cell_ratio::ratio {rise 500 fall 400} {rise 550 fall 500}]
    lmap key {rise fall worst} {format %.4f [dict get $result $key]}
} -result {1.1000 1.2500 1.2500}

test cell_ratio-4 {the rising edge is the worse} -body {
    set result [cell_ratio::ratio {rise 500 fall 400} {rise 600 fall 420}]
    lmap key {rise fall worst} {format %.4f [dict get $result $key]}
} -result {1.2000 1.0500 1.2000}

test cell_ratio-5 {the printed ratio of the two runs} -body {
    cell_ratio::report [delays ss_hot.txt] [delays ss_cold.txt]
} -match regexp -result {ss_hot: chain delay 1078\.4 ps.*1400\.4 ps.*\nss_cold: chain delay 1075\.3 ps.*1408\.5 ps.*\nss_cold / ss_hot: 0\.9971 rising, 1\.0058 falling\nratio = 1\.0058$}

test cell_ratio-6 {a ratio below 1 is said and printed as it is} -body {
    cell_ratio::report {rise 500 fall 400} {rise 450 fall 380}
} -match regexp -result {below 1\nratio = 0\.9500$}

# BROKEN RUNS
test cell_ratio-7 {a missing log fails} -body {
    delays no_such.txt
} -returnCodes error -match glob -result {*missing or unreadable}

test cell_ratio-8 {a failed measure fails} -body {
    delays meas_failed.txt
} -returnCodes error -match glob -result {*ngspice reported 'Error: measure  fall_delay*}

test cell_ratio-9 {a missing figure fails} -body {
    delays no_fall.txt
} -returnCodes error -match glob -result {*delay_fall_ps is missing}

test cell_ratio-10 {an empty figure fails} -body {
    delays empty_fall.txt
} -returnCodes error -match glob -result {*delay_fall_ps is not a positive delay: ''}

test cell_ratio-11 {a figure that is not a number fails} -body {
    delays nan_rise.txt
} -returnCodes error -match glob -result {*delay_rise_ps is not a positive delay: 'nan'}

test cell_ratio-12 {a figure given twice fails} -body {
    delays fall_twice.txt
} -returnCodes error -match glob -result {*delay_fall_ps is given twice}

# CORNERS
test cell_ratio-13 {the two slow corners, in any order, with other tables skipped} -body {
    corners corners.toml
} -result {ss_cold {process ss vdd 1.08 temp -40 cap wcs} ss_hot {process ss vdd 1.1 temp 125 cap bcs}}

test cell_ratio-14 {a missing slow corner fails} -body {
    corners corners_no_cold.toml
} -returnCodes error -match glob -result {*corner ss_cold is missing}

test cell_ratio-15 {a temperature that is not a number fails} -body {
    corners corners_garbled.toml
} -returnCodes error -match glob -result {*corner ss_cold temp is not a number: 'cold'}

test cell_ratio-16 {a missing limits file fails} -body {
    corners no_such.toml
} -returnCodes error -match glob -result {*missing or unreadable}

cleanupTests
