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
        [file join $cases ratio_above.txt] [file join $cases table_exact.txt]]
} -match regexp -output {setup_slack_ns = -2\.2793\nhold_slack_ns = 0\.1389\nviolations = 6\ntend_to_output_ns = 1\.1174\ndecode_q_ns = 1\.1174\ndecode_done_ns = 0\.9910\ndecode_sign_ns = 0\.3337\ndecode_tend_valid_ns = 0\.5865\n.*decode_table_short_ps = 0\.0\n$}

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

# DECODE BY INPUT GROUP
test flow-19 {each group's delay takes the ss_cold ratio above 1} -body {
    set decode [dict get [figures slow_worst.rpt route_clean.json] decode_ns]
    lmap name {q done sign tend_valid} {format %.4f [dict get $decode $name]}
} -result {1.1174 0.9910 0.3337 0.5865}

test flow-20 {a ratio below 1 leaves the groups as they are} -body {
    set decode [dict get [figures fast_worst.rpt route_clean.json ratio_below.txt] decode_ns]
    lmap name {q done sign tend_valid} {format %.4f [dict get $decode $name]}
} -result {0.8200 0.9000 0.3000 0.5000}

test flow-21 {a report without its decode line fails} -body {
    figures no_decode.rpt route_clean.json
} -returnCodes error -match glob -result {*decode is missing}

test flow-22 {a decode line given twice fails} -body {
    figures decode_twice.rpt route_clean.json
} -returnCodes error -match glob -result {*decode line is given twice}

test flow-23 {a negative group delay fails} -body {
    figures decode_garbled.rpt route_clean.json
} -returnCodes error -match glob -result {*decode delay sign_ns is not a positive number*}

test flow-24 {groups out of their order fail} -body {
    figures decode_order.rpt route_clean.json
} -returnCodes error -match glob -result {*unreadable decode line*}

test flow-25 {a decode line of the fast corner fails} -body {
    figures decode_fast.rpt route_clean.json
} -returnCodes error -match glob -result {*unreadable decode line*}

test flow-26 {groups whose slowest is not the delay from TEND fail} -body {
    figures decode_short.rpt route_clean.json
} -returnCodes error -match glob -result {*slowest decode group from TEND, 1.0100 ns, is not the delay from TEND, 1.0800 ns}

test flow-26b {Q and DONE arriving after TEND are counted from there, and their decode from the pin} -body {
    set result [figures late.rpt route_clean.json ratio_below.txt]
    list [format %.4f [dict get $result decode_ns q]] [format %.4f [dict get $result tend_to_output_ns]]
} -result {1.1000 1.4300}

test flow-26c {a report without the latch outputs' delay after TEND fails} -body {
    figures no_late.rpt route_clean.json
} -returnCodes error -match glob -result {*latch_late is missing}

# COMMITTED DECODE TABLE
proc short {report table} {
    global cases
    flow::table_short [dict get [figures $report route_clean.json] decode_ns] \
        [decode_table::read [file join $cases $table]]
}

test flow-27 {a table equal to the run, rounded up, is not short} -body {
    short slow_worst.rpt table_exact.txt
} -result 0.0

test flow-28 {a committed delay under the run's is short by the difference} -body {
    format %.2f [short slow_worst.rpt table_short.txt]
} -result 5.98

test flow-29 {a table longer than the run is not short} -body {
    short fast_worst.rpt table_exact.txt
} -result 0.0

test flow-30 {the written table is the run's, rounded up, and reads back} -setup {
    set written [file join [makeDirectory flow_scratch] decode_delay.txt]
} -body {
    flow::main [list table [file join $cases slow_worst.rpt] [file join $cases ratio_above.txt] \
        [file join $cases source.txt] $written]
    set handle [open $written]
    set text [read $handle]
    close $handle
    list [split $text \n] [short slow_worst.rpt $written]
} -result {{{# Generated by `make decode-table` (meas/flow.tcl table) from the flow run of `sh flow/run.sh` on a hand-written case, do not edit.} {# Slow Liberty corner times the ss_cold cell ratio.} {q_ps 1118} {done_ps 991} {sign_ps 334} {tend_valid_ps 587} {}} 0.0}

test flow-31 {a table from a report without its decode line is not written} -setup {
    set written [file join [makeDirectory flow_scratch] unwritten.txt]
    file delete $written
} -body {
    catch {flow::main [list table [file join $cases no_decode.rpt] [file join $cases ratio_above.txt] \
        [file join $cases source.txt] $written]}
    file exists $written
} -result 0

test flow-32 {a missing table fails} -body {
    decode_table::read [file join $cases no_table.txt]
} -returnCodes error -match glob -result {*is missing}

test flow-33 {a table without its title line fails} -body {
    decode_table::read [file join $cases table_no_title.txt]
} -returnCodes error -match glob -result {*does not start with its generator's title line}

test flow-34 {a group given twice fails} -body {
    decode_table::read [file join $cases table_twice.txt]
} -returnCodes error -match glob -result {*gives q twice}

test flow-35 {a missing group fails} -body {
    decode_table::read [file join $cases table_no_valid.txt]
} -returnCodes error -match glob -result {*has no tend_valid_ps}

test flow-36 {a garbled delay fails} -body {
    decode_table::read [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*sign is not a positive delay*}

test flow-37 {an unknown group fails} -body {
    decode_table::read [file join $cases table_unknown.txt]
} -returnCodes error -match glob -result {*unreadable line 'valid_ps 600'}

test flow-38 {the bench fails without its table} -body {
    flow::main [list [file join $cases slow_worst.rpt] [file join $cases route_clean.json] \
        [file join $cases ratio_above.txt] [file join $cases no_table.txt]]
} -returnCodes error -match glob -result {*is missing}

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
