package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. meas flow.tcl]
set cases [file join $here .. cases flow]

proc figures {report route {ratio ratio_above.txt}} {
    global cases
    flow::summary [flow::corner_report [file join $cases $report]] \
        [flow::route_drc [file join $cases $route]] [flow::cell_ratio [file join $cases $ratio]]
}

# WORST OVER CORNERS
test flow-1 {setup from the slow corner and hold from the fast one, signs kept} -body {
    set result [figures slow_worst.rpt route_clean.json]
    list [dict get $result setup_slack_ns] [dict get $result hold_slack_ns]
} -result {-2.2793 0.1389}

test flow-2 {the same picks in the other order of corners} -body {
    set result [figures fast_worst.rpt route_clean.json]
    list [dict get $result setup_slack_ns] [dict get $result hold_slack_ns]
} -result {0.7500 0.0500}

# VIOLATIONS
test flow-3 {violations add route DRC, unrouted and antenna nets} -body {
    dict get [figures slow_worst.rpt route_drc3.json] violations
} -result 6

test flow-4 {only the router's final count is taken, never an iteration's} -body {
    dict get [figures fast_worst.rpt route_clean.json] violations
} -result 0

test flow-5 {the printed figures} -body {
    flow::main [list [file join $cases slow_worst.rpt] [file join $cases route_drc3.json] \
        [file join $cases ratio_above.txt]]
} -match regexp -output {setup_slack_ns = -2\.2793\nhold_slack_ns = 0\.1389\nviolations = 6\ntend_to_output_ns = 1\.1174\n$}

# TEND TO OUTPUTS
test flow-12 {the slow corner's delay from TEND takes the ss_cold ratio above 1} -body {
    format %.4f [dict get [figures slow_worst.rpt route_clean.json] tend_to_output_ns]
} -result 1.1174

test flow-13 {a ratio below 1 leaves the slow figure as it is} -body {
    format %.4f [dict get [figures slow_worst.rpt route_clean.json ratio_below.txt] tend_to_output_ns]
} -result 1.1050

test flow-14 {the slow corner is taken even where the fast one is longer} -body {
    format %.4f [dict get [figures fast_worst.rpt route_clean.json] tend_to_output_ns]
} -result 0.9101

test flow-15 {a corner line without its delay from TEND fails} -body {
    figures no_output.rpt route_clean.json
} -returnCodes error -match glob -result {*unreadable corner line*}

test flow-16 {a ratio given twice fails} -body {
    figures slow_worst.rpt route_clean.json ratio_twice.txt
} -returnCodes error -match glob -result {*no single ratio line}

test flow-17 {a garbled ratio fails} -body {
    figures slow_worst.rpt route_clean.json ratio_garbled.txt
} -returnCodes error -match glob -result {*ss_cold ratio is not a positive number*}

test flow-18 {a missing ratio file fails} -body {
    figures slow_worst.rpt route_clean.json no_ratio.txt
} -returnCodes error -match glob -result {*missing or unreadable}

# BROKEN INPUTS
test flow-6 {a missing report fails} -body {
    figures no_such.rpt route_clean.json
} -returnCodes error -match glob -result {*missing or unreadable}

test flow-7 {a missing corner fails} -body {
    figures one_corner.rpt route_clean.json
} -returnCodes error -match glob -result {*corner fast is missing}

test flow-8 {a garbled slack fails} -body {
    figures garbled.rpt route_clean.json
} -returnCodes error -match glob -result {*fast setup slack is not a number*}

test flow-9 {a report without its antenna count fails} -body {
    figures no_antenna.rpt route_clean.json
} -returnCodes error -match glob -result {*antenna_nets is missing}

test flow-10 {an empty report fails} -body {
    figures empty.rpt route_clean.json
} -returnCodes error -match glob -result {*corner slow is missing}

test flow-11 {metrics without a final DRC count fail} -body {
    figures fast_worst.rpt route_unfinished.json
} -returnCodes error -match glob -result {*no single final DRC count}

cleanupTests
