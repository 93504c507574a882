source [file join [file dirname [info script]] trace.tcl]

namespace eval channel {
    variable columns {clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid}
    variable sample_share 0.5    ;# outputs are read at the CLK fall, where a consumer samples them
    variable sign_floor 0.005    ;# smallest |dV| whose sign is judged, in V
    variable sweep_floor 0.0005  ;# sweep errors nearer the trip point than this are not judged, in V
    variable zero_band 0.0001    ;# a latency input smaller than this is a zero input, in V
    variable sign_cycles 100     ;# cycles of the sign bench
    variable recovery_errors {-0.05 0.001 0.05 -0.001} ;# last cycles of the sweep, from the nominal trip point, in V
}

# DECODE EVERY CLOCK CYCLE
# One dict per CLK rise that has a whole period after it: its time, the input
# at the edge, whether DONE rose before the CLK fall, the first TEND rise in
# the period, and the outputs read at the CLK fall. The capture latches
# clear after the fall, and the code with them.
proc channel::cycles {table} {
    variable sample_share
    set times [dict get $table time]
    lassign [trace::clock $table] level rises period
    set found {}
    foreach start $rises {
        set sample [expr {$start + $sample_share * $period}]
        if {$sample > [lindex $times end]} {
            break
        }
        set bits {}
        foreach name {sign_o mag3 mag2 mag1 mag0 valid} {
            dict set bits $name [expr {[trace::at $times [dict get $table $name] $sample] > $level}]
        }
        set mag [expr {8 * [dict get $bits mag3] + 4 * [dict get $bits mag2] + 2 * [dict get $bits mag1] + [dict get $bits mag0]}]
        set decided [llength [trace::crossings $times [dict get $table done] $level rise $start $sample]]
        set strobes [trace::crossings $times [dict get $table tend] $level rise $start [expr {$start + $period}]]
        lappend found [dict create start $start sample $sample period $period \
            dv [trace::at $times [dict get $table dvin] $start] \
            sign [dict get $bits sign_o] mag $mag valid [dict get $bits valid] \
            decided [expr {$decided > 0}] \
            tend [expr {[llength $strobes] ? [lindex $strobes 0] - $start : ""}]]
    }
    return $found
}

# SIGNED CODE INDEX
# Runs from 0 (largest negative) through 15 (zero bin) to 31 (largest
# positive), so it must never fall while the input rises.
proc channel::index {cycle} {
    if {[dict get $cycle sign]} {
        return [expr {16 + [dict get $cycle mag]}]
    }
    return [expr {15 - [dict get $cycle mag]}]
}

# ONE CYCLE AGAINST ITS INPUT
# Returns a list of faults: no valid code, or a wrong sign for |dV| at or above
# the floor. A cycle with no decision edge cannot carry a judged sign.
proc channel::faults {cycle} {
    variable sign_floor
    set found {}
    if {![dict get $cycle valid]} {
        lappend found "VALID low"
    }
    set dv [dict get $cycle dv]
    if {abs($dv) >= $sign_floor - 1e-6} {
        if {![dict get $cycle decided]} {
            lappend found "no decision edge"
        } elseif {[dict get $cycle sign] != ($dv > 0)} {
            lappend found "wrong sign"
        }
    }
    return $found
}

proc channel::describe {number cycle faults} {
    format "cycle %d dV %+.2f mV SIGN_O %d MAG %d VALID %d%s" $number \
        [expr {1000 * [dict get $cycle dv]}] [dict get $cycle sign] [dict get $cycle mag] \
        [dict get $cycle valid] [expr {[llength $faults] ? ": [join $faults {, }]" : ""}]
}

# RAMP
# Errors are cycles with a fault or a code index that moves against the input.
proc channel::ramp {cycles} {
    set errors 0
    set report {}
    set previous {}
    set number 0
    foreach cycle $cycles {
        incr number
        set found [faults $cycle]
        if {$previous ne "" && [dict get $previous valid] && [dict get $cycle valid]} {
            set step [expr {[dict get $cycle dv] - [dict get $previous dv]}]
            set move [expr {[index $cycle] - [index $previous]}]
            if {$step * $move < 0} {
                lappend found "code out of order"
            }
        }
        if {[llength $found]} {
            incr errors
        }
        lappend report [describe $number $cycle $found]
        set previous $cycle
    }
    return [dict create errors $errors report $report]
}

# SIGN
proc channel::sign {cycles} {
    set errors 0
    set report {}
    set number 0
    foreach cycle $cycles {
        incr number
        set found [faults $cycle]
        if {[llength $found]} {
            incr errors
            lappend report [describe $number $cycle $found]
        }
    }
    return [dict create errors $errors judged $number report $report]
}

# SWEEP FROM THE TRIP POINT
# Cycles are grouped by polarity of dV - trip, leaving out those within half
# the smallest error of the trip point.
# Within each group, ordered by |error|, a step where MAG falls is a reversal,
# and so is a cycle with a fault. codes is the smaller count of distinct MAG
# values of the two polarities.
proc channel::sweep {cycles trip} {
    variable sweep_floor
    set reversals 0
    set report {}
    set counts {}
    foreach polarity {1 -1} {
        set group {}
        foreach cycle $cycles {
            set error [expr {[dict get $cycle dv] - $trip}]
            if {$error * $polarity > $sweep_floor} {
                lappend group [list [expr {abs($error)}] $cycle]
            }
        }
        if {[llength $group] < 2} {
            error "sweep has [llength $group] cycles of polarity $polarity"
        }
        set group [lsort -real -index 0 $group]
        set previous -1
        set codes {}
        foreach pair $group {
            lassign $pair size cycle
            set found {}
            if {![dict get $cycle valid]} {
                lappend found "VALID low"
            } elseif {![dict get $cycle decided]} {
                lappend found "no decision edge"
            } elseif {[dict get $cycle sign] != ($polarity > 0)} {
                lappend found "wrong sign"
            } else {
                set mag [dict get $cycle mag]
                if {$mag < $previous} {
                    lappend found "MAG fell from $previous"
                }
                set previous $mag
                dict set codes $mag 1
            }
            if {[llength $found]} {
                incr reversals
            }
            lappend report [format "error %+.3f mV SIGN_O %d MAG %d VALID %d%s" \
                [expr {1000 * $polarity * $size}] [dict get $cycle sign] [dict get $cycle mag] \
                [dict get $cycle valid] [expr {[llength $found] ? ": [join $found {, }]" : ""}]]
        }
        lappend counts [dict size $codes]
    }
    return [dict create reversals $reversals codes [tcl::mathfunc::min {*}$counts] report $report]
}

# SWEEP PARTS
# The sweep bench runs the search (one cycle for each step and check in the
# record), then the sweep, then the recovery cycles, all in one transient.
# Returns the sweep and recovery cycles, and refuses a trace whose last cycles
# do not hold the recovery errors, which would mean that the parts are shifted.
proc channel::sweep_parts {cycles record} {
    variable recovery_errors
    set search [expr {[llength [dict get $record steps]] + [llength [dict get $record checks]]}]
    set count [llength $recovery_errors]
    if {[llength $cycles] < $search + $count + 4} {
        error "sweep trace holds [llength $cycles] cycles, too few for $search search cycles, a sweep and $count recovery cycles"
    }
    set recovery [lrange $cycles end-[expr {$count - 1}] end]
    foreach cycle $recovery expected $recovery_errors {
        if {abs([dict get $cycle dv] - $expected) > 1e-6} {
            error [format "recovery cycle holds %+.4f mV where %+.4f mV belongs" \
                [expr {1000 * [dict get $cycle dv]}] [expr {1000 * $expected}]]
        }
    }
    return [list [lrange $cycles $search end-$count] $recovery]
}

# RECOVERY
# A small error right after a large one of the other sign, from the nominal trip
# point: every cycle must be valid, decide and read the sign of dV.
proc channel::recovery {cycles} {
    set errors 0
    set report {}
    foreach cycle $cycles {
        set found {}
        if {![dict get $cycle valid]} {
            lappend found "VALID low"
        }
        if {![dict get $cycle decided]} {
            lappend found "no decision edge"
        } elseif {[dict get $cycle sign] != ([dict get $cycle dv] > 0)} {
            lappend found "wrong sign"
        }
        if {[llength $found]} {
            incr errors
        }
        lappend report [format "recovery dV %+.2f mV SIGN_O %d MAG %d VALID %d%s" \
            [expr {1000 * [dict get $cycle dv]}] [dict get $cycle sign] [dict get $cycle mag] \
            [dict get $cycle valid] [expr {[llength $found] ? ": [join $found {, }]" : ""}]]
    }
    return [dict create errors $errors report $report]
}

# LATENCY
# A cycle with an error must end with VALID high and the sign of dV, after a
# decision edge. A zero-input cycle must end with MAG 0 and VALID high, and
# either sign is right: TEND comes about 23 tap delays after LAUNCH, so a trip
# point a few uV off decides late and reads its sign with MAG 0. The ready time
# is the last threshold crossing of SIGN_O, MAG or VALID after the CLK rise and
# before the sample; the figure is the worst cycle's. A cycle that never gets
# there makes the result undecided. CLK to TEND is the latest first TEND rise
# after a CLK rise, within its period; a cycle without one leaves it undecided.
proc channel::latency {table cycles} {
    variable zero_band
    set times [dict get $table time]
    set level [trace::threshold [dict get $table clk]]
    set worst 0.0
    set latest_tend 0.0
    set report {}
    set missed {}
    set untimed {}
    set number 0
    foreach cycle $cycles {
        incr number
        set found {}
        if {![dict get $cycle valid]} {
            lappend found "VALID low"
        }
        set dv [dict get $cycle dv]
        if {abs($dv) < $zero_band} {
            if {[dict get $cycle mag] != 0} {
                lappend found "MAG [dict get $cycle mag] at zero input"
            }
        } elseif {![dict get $cycle decided]} {
            lappend found "no decision edge"
        } elseif {[dict get $cycle sign] != ($dv > 0)} {
            lappend found "wrong sign"
        }
        set start [dict get $cycle start]
        set last $start
        foreach name {sign_o mag3 mag2 mag1 mag0 valid} {
            foreach direction {rise fall} {
                foreach time [trace::crossings $times [dict get $table $name] $level $direction $start [dict get $cycle sample]] {
                    set last [expr {max($last, $time)}]
                }
            }
        }
        set ready [expr {$last - $start}]
        if {[llength $found]} {
            lappend missed $number
        } else {
            set worst [expr {max($worst, $ready)}]
        }
        set tend [dict get $cycle tend]
        if {$tend eq ""} {
            lappend untimed $number
            set tend_text "no TEND"
        } else {
            set latest_tend [expr {max($latest_tend, $tend)}]
            set tend_text [format "TEND after %.3f ns" [expr {1e9 * $tend}]]
        }
        lappend report [format "%s, ready after %.3f ns, %s" [describe $number $cycle $found] \
            [expr {1e9 * $ready}] $tend_text]
    }
    return [dict create ready_ns [expr {1e9 * $worst}] missed $missed report $report \
        tend_ns [expr {1e9 * $latest_tend}] untimed $untimed]
}

# TRIP POINT FROM A SEARCH RECORD
source [file join [file dirname [info script]] search.tcl]

proc channel::main {arguments} {
    variable columns
    variable sign_cycles
    lassign $arguments mode path record
    set table [trace::read $path $columns]
    set cycles [cycles $table]
    switch -- $mode {
        ramp {
            set result [ramp $cycles]
            puts [join [dict get $result report] "\n"]
            puts "errors = [dict get $result errors]"
        }
        sign {
            set result [sign $cycles]
            if {[dict get $result judged] != $sign_cycles} {
                error "sign trace holds [dict get $result judged] cycles, not $sign_cycles"
            }
            puts [join [dict get $result report] "\n"]
            puts "judged cycles [dict get $result judged]"
            puts "errors = [dict get $result errors]"
        }
        sweep {
            set search [search::read $record]
            set trip [search::trip $search]
            lassign [sweep_parts $cycles $search] swept recovered
            set result [sweep $swept $trip]
            set recovery [recovery $recovered]
            puts [join [dict get $result report] "\n"]
            puts [join [dict get $recovery report] "\n"]
            puts [format "trip_mv = %.4f" [expr {1000 * $trip}]]
            puts "reversals = [dict get $result reversals]"
            puts "codes = [dict get $result codes]"
            puts "recovery_errors = [dict get $recovery errors]"
        }
        latency {
            set result [latency $table $cycles]
            puts [join [dict get $result report] "\n"]
            if {[llength [dict get $result missed]]} {
                puts "cycles [join [dict get $result missed] {, }] never reached their expected outputs, so ready_ns is not printed"
            } else {
                puts [format "ready_ns = %.4f" [dict get $result ready_ns]]
            }
            if {[llength [dict get $result untimed]]} {
                puts "cycles [join [dict get $result untimed] {, }] had no TEND, so tend_ns is not printed"
            } else {
                puts [format "tend_ns = %.4f" [dict get $result tend_ns]]
            }
        }
        default {
            error "unknown mode '$mode'; use ramp, sign, sweep or latency"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "channel.tcl"} {
    if {[catch {channel::main $argv} message]} {
        puts stderr "channel.tcl: $message"
        exit 1
    }
}
