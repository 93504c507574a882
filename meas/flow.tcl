source [file join [file dirname [info script]] decode_table.tcl]

namespace eval flow {
    variable corners {slow fast}
    variable decode_keys {q_ns done_ns sign_ns tend_valid_ns}
}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc flow::number {text what} {
    if {![string is double -strict $text]} {
        error "$what is not a number: '$text'"
    }
    return $text
}

proc flow::positive {text what} {
    if {![string is double -strict $text] || $text <= 0} {
        error "$what is not a positive number: '$text'"
    }
    return $text
}

proc flow::count {text what} {
    if {![string is integer -strict $text] || $text < 0} {
        error "$what is not a count: '$text'"
    }
    return $text
}

# CORNER REPORT
# Every corner exactly once with its slacks and its delay from TEND to the latest
# output, the slow corner's decode by input group once, the latch outputs' delay after
# TEND once, then the unrouted and antenna counts.
proc flow::corner_report {path} {
    variable corners
    variable decode_keys
    set result [dict create corners {}]
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            corner {
                lassign $fields - name setup_key setup hold_key hold output_key output
                if {[llength $fields] != 8 || $setup_key ne "setup_slack_ns" || $hold_key ne "hold_slack_ns"
                    || $output_key ne "tend_to_output_ns"} {
                    error "$path: unreadable corner line '$line'"
                }
                if {[dict exists $result corners $name]} {
                    error "$path: corner $name is given twice"
                }
                dict set result corners $name [dict create \
                    setup [number $setup "$name setup slack"] hold [number $hold "$name hold slack"] \
                    output [positive $output "$name delay from TEND to the outputs"]]
            }
            decode {
                if {[llength $fields] != 2 + 2 * [llength $decode_keys] || [lindex $fields 1] ne "slow"} {
                    error "$path: unreadable decode line '$line'"
                }
                if {[dict exists $result decode]} {
                    error "$path: the decode line is given twice"
                }
                set decode [dict create]
                foreach {key value} [lrange $fields 2 end] expected $decode_keys {
                    if {$key ne $expected} {
                        error "$path: unreadable decode line '$line'"
                    }
                    dict set decode [string range $key 0 end-3] [positive $value "decode delay $key"]
                }
                dict set result decode $decode
            }
            latch_late_ns {
                if {[llength $fields] != 2} {
                    error "$path: unreadable line '$line'"
                }
                if {[dict exists $result latch_late]} {
                    error "$path: latch_late_ns is given twice"
                }
                dict set result latch_late [number [lindex $fields 1] "the latch outputs' delay after TEND"]
            }
            unrouted_nets - antenna_nets {
                if {[llength $fields] != 2} {
                    error "$path: unreadable line '$line'"
                }
                dict set result [lindex $fields 0] [count [lindex $fields 1] [lindex $fields 0]]
            }
            default {
                error "$path: unknown line '$line'"
            }
        }
    }
    foreach name $corners {
        if {![dict exists $result corners $name]} {
            error "$path: corner $name is missing"
        }
    }
    foreach key {decode latch_late unrouted_nets antenna_nets} {
        if {![dict exists $result $key]} {
            error "$path: $key is missing"
        }
    }

    # The groups are every start of a path from TEND, so the slowest of them, Q and DONE
    # counted from their arrival after TEND, must be the slow corner's delay from TEND to the
    # outputs.
    set late [dict get $result latch_late]
    set slowest [tcl::mathfunc::max {*}[dict values [dict map {group delay} [dict get $result decode] {
        expr {$group in {q done} ? $delay + $late : $delay}
    }]]]
    if {abs($slowest - [dict get $result corners slow output]) > 0.00015} {
        error [format "%s: the slowest decode group from TEND, %.4f ns, is not the delay from TEND, %.4f ns" \
            $path $slowest [dict get $result corners slow output]]
    }
    return $result
}

# ROUTER METRICS
# The detailed router's final DRC count, from the flow's metrics of the route step.
proc flow::route_drc {path} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} [read_file $path]]
    if {[llength $found] != 2} {
        error "$path: no single final DRC count"
    }
    return [count [lindex $found 1] "DRC count"]
}

# SS_COLD RATIO
# The one 'ratio = X' line of benches/cell_ratio.tcl: kit cells at ss_cold over ss_hot.
proc flow::cell_ratio {path} {
    set found [regexp -all -line -inline {^ratio = (.*)$} [read_file $path]]
    if {[llength $found] != 2} {
        error "$path: no single ratio line"
    }
    return [positive [string trim [lindex $found 1]] "ss_cold ratio"]
}

# WORST OVER CORNERS
# The slow Liberty corner is ss_hot. ss_cold has none, so the slow delay from TEND to
# the outputs takes the kit cells' ss_cold ratio where it is above 1.
proc flow::summary {report drc ratio} {
    set setup {}
    set hold {}
    dict for {name corner} [dict get $report corners] {
        lappend setup [dict get $corner setup]
        lappend hold [dict get $corner hold]
    }
    set slow [dict get $report corners slow output]
    set decode [dict create]
    dict for {name delay} [dict get $report decode] {
        dict set decode $name [expr {$delay * max(1.0, $ratio)}]
    }
    dict create \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        violations [expr {$drc + [dict get $report unrouted_nets] + [dict get $report antenna_nets]}] \
        tend_to_output_ns [expr {$slow * max(1.0, $ratio)}] \
        decode_ns $decode
}

# AGAINST THE COMMITTED TABLE
# The largest amount in ps by which a delay of this run exceeds the table's, 0 when none does.
proc flow::table_short {decode table} {
    set short 0.0
    dict for {name delay} $decode {
        set short [expr {max($short, 1e3 * $delay - 1e12 * [dict get $table $name])}]
    }
    return $short
}

# The table in seconds, as decode_table reads and writes it.
proc flow::seconds {decode} {
    set delays [dict create]
    dict for {name delay} $decode {
        dict set delays $name [expr {1e-9 * $delay}]
    }
    return $delays
}

# Writes the decode table from a flow run: its corner report, cell ratio and source line.
proc flow::write_table {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: flow.tcl table CORNER_REPORT CELL_RATIO SOURCE TABLE"
    }
    lassign $arguments corner_path ratio_path source_path table_path
    set report [corner_report $corner_path]
    set ratio [cell_ratio $ratio_path]
    set source [string trim [read_file $source_path]]
    if {$source eq "" || [string first \n $source] >= 0} {
        error "$source_path does not hold one line naming the run"
    }
    set decode [dict get [summary $report 0 $ratio] decode_ns]
    set text [decode_table::text [seconds $decode] $source]
    set handle [open $table_path w]
    puts -nonewline $handle $text
    close $handle
}

proc flow::main {arguments} {
    if {[lindex $arguments 0] eq "table"} {
        write_table [lrange $arguments 1 end]
        return
    }
    if {[llength $arguments] != 4} {
        error "usage: flow.tcl CORNER_REPORT ROUTE_METRICS CELL_RATIO DECODE_TABLE"
    }
    lassign $arguments corner_path route_path ratio_path table_path
    set report [corner_report $corner_path]
    set drc [route_drc $route_path]
    set ratio [cell_ratio $ratio_path]
    set table [decode_table::read $table_path]
    dict for {name corner} [dict get $report corners] {
        puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns, TEND to outputs %.3f ns" $name \
            [dict get $corner setup] [dict get $corner hold] [dict get $corner output]]
    }
    set decode [dict get $report decode]
    puts [format "decode at slow: Q %.3f ns, DONE %.3f ns, SIGN %.3f ns, TEND to VALID %.3f ns" \
        [dict get $decode q] [dict get $decode done] [dict get $decode sign] [dict get $decode tend_valid]]
    puts [format "route DRC %d, antenna nets %d, unrouted nets %d" $drc \
        [dict get $report antenna_nets] [dict get $report unrouted_nets]]
    puts [format "kit cells at ss_cold over ss_hot: %.4f" $ratio]
    set result [summary $report $drc $ratio]
    puts [format "setup_slack_ns = %.4f" [dict get $result setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $result hold_slack_ns]]
    puts [format "violations = %d" [dict get $result violations]]
    puts [format "tend_to_output_ns = %.4f" [dict get $result tend_to_output_ns]]
    dict for {name delay} [dict get $result decode_ns] {
        puts [format "decode_%s_ns = %.4f" $name $delay]
    }
    dict for {name delay} $table {
        puts [format "committed %s: %.0f ps" $name [expr {1e12 * $delay}]]
    }
    puts [format "decode_table_short_ps = %.1f" [table_short [dict get $result decode_ns] $table]]
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
}
