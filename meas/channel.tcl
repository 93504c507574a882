source [file join [file dirname [info script]] trace.tcl]

namespace eval channel {
    variable columns {clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid}
    variable sample_share 0.5    ;# outputs are read at the CLK fall, where a consumer samples them
    variable sign_floor 0.005    ;# smallest |dV| whose sign is judged, in V
    variable sweep_floor 0.0005  ;# sweep errors nearer the trip point than this are not judged, in V
    variable zero_band 0.0001    ;# a latency input smaller than this is a zero input, in V
    variable sign_cycles 100     ;# cycles of the sign bench
    variable recovery_errors {-0.05 0.001 0.05 -0.001} ;# last cycles of the sweep, from the nominal trip point, in V
    variable band_cycles 58      ;# cycles of the band bench, a +5 mV lead before each judged one
    variable band_lead 0.005     ;# error of every lead cycle, in V
    variable band_inputs {q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 done sign}
}

# OUTPUTS AT ONE TIME
# SIGN_O, MAG and VALID read against the logic level, MAG as a number.
proc channel::outputs {table time level} {
    set times [dict get $table time]
    set bits {}
    foreach name {sign_o mag3 mag2 mag1 mag0 valid} {
        dict set bits $name [expr {[trace::at $times [dict get $table $name] $time] > $level}]
    }
    dict set bits mag [expr {8 * [dict get $bits mag3] + 4 * [dict get $bits mag2] + 2 * [dict get $bits mag1] + [dict get $bits mag0]}]
    return $bits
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
        set bits [outputs $table $sample $level]
        set decided [llength [trace::crossings $times [dict get $table done] $level rise $start $sample]]
        set strobes [trace::crossings $times [dict get $table tend] $level rise $start [expr {$start + $period}]]
        lappend found [dict create start $start sample $sample period $period \
            dv [trace::at $times [dict get $table dvin] $start] \
            sign [dict get $bits sign_o] mag [dict get $bits mag] valid [dict get $bits valid] \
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

# BAND CLOCK
# Every CLK rise with its fall and the next rise (or the end of the trace). Rises must come
# one period apart, each with a fall inside its period, so no lost edge can shift a cycle.
proc channel::band_clock {table} {
    set times [dict get $table time]
    lassign [trace::clock $table] level rises period
    set falls [trace::crossings $times [dict get $table clk] $level fall]
    set found {}
    set count [llength $rises]
    for {set k 0} {$k < $count} {incr k} {
        set start [lindex $rises $k]
        if {$k + 1 < $count} {
            set next [lindex $rises [expr {$k + 1}]]
            if {abs($next - $start - $period) > 0.01 * $period} {
                error [format "CLK rises at %.3f and %.3f ns are not one period apart" \
                    [expr {1e9 * $start}] [expr {1e9 * $next}]]
            }
        } else {
            set next [lindex $times end]
        }
        set fall ""
        foreach time $falls {
            if {$time > $start} {
                set fall $time
                break
            }
        }
        if {$fall eq "" || $fall >= $next} {
            error [format "CLK rise at %.3f ns has no fall before the next rise" [expr {1e9 * $start}]]
        }
        lappend found [list $start $fall $next]
    }
    return [list $level $found]
}

# INPUT MOVES
# Every crossing of level as a time and a direction, in one pass over the column.
proc channel::moves {times values level} {
    set found {}
    foreach direction {rise fall} {
        foreach time [trace::crossings $times $values $level $direction] {
            lappend found [list $time $direction]
        }
    }
    return [lsort -real -index 0 $found]
}

# READY TIME OVER THE ZERO BAND
# Each judged cycle follows a +5 mV lead. Its ready time is the latest of each encoder
# input's last move plus that input's routed decode delay (delays, in s) and of TEND plus
# its delay to VALID, less the CLK rise. A cycle at 1 mV must read its sign with the
# captured DONE high, and every judged cycle must end with VALID high, or no ready time is
# given.
proc channel::band {table delays} {
    variable band_lead
    variable band_inputs
    set times [dict get $table time]
    lassign [band_clock $table] level clock
    if {[llength $clock] < 2 || [llength $clock] % 2} {
        error "band trace holds [llength $clock] cycles, not pairs of a lead and a judged cycle"
    }
    set tend_rises [trace::crossings $times [dict get $table tend] $level rise]
    set done_rises [trace::crossings $times [dict get $table done] $level rise]
    foreach name $band_inputs {
        set moved($name) [moves $times [dict get $table $name] $level]
    }

    set worst 0.0
    set after_tend 0
    set latest_after ""
    set report {}
    set missed {}
    set number 0
    foreach {lead judged} $clock {
        incr number 2
        lassign $lead lead_start
        lassign $judged start fall next
        set lead_dv [trace::at $times [dict get $table dvin] $lead_start]
        set dv [trace::at $times [dict get $table dvin] $start]
        if {abs($lead_dv - $band_lead) > 1e-7 || abs($dv) >= $band_lead / 2} {
            error [format "cycles %d and %d hold %+.4f and %+.4f mV, not a +%.0f mV lead and a judged error" \
                [expr {$number - 1}] $number [expr {1e3 * $lead_dv}] [expr {1e3 * $dv}] [expr {1e3 * $band_lead}]]
        }

        # TEND
        set tend ""
        foreach time $tend_rises {
            if {$time >= $start && $time <= $fall} {
                set tend $time
                break
            }
        }
        if {$tend eq ""} {
            error [format "cycle %d at %+.1f uV has no TEND before the CLK fall" $number [expr {1e6 * $dv}]]
        }

        # CODE AT THE CLK FALL
        set read [outputs $table $fall $level]
        dict set read done [expr {[trace::at $times [dict get $table done] $fall] > $level}]
        set found {}
        if {![dict get $read valid]} {
            lappend found "VALID low"
        }
        if {abs($dv) >= 1e-3 - 1e-9} {
            if {![dict get $read done]} {
                lappend found "captured DONE low at 1 mV"
            } elseif {[dict get $read sign_o] != ($dv > 0)} {
                lappend found "wrong sign"
            }
        }

        # LAST MOVES
        # A move is a crossing of VDD/2 between the CLK rise and the CLK fall. A rise after
        # the fall counts too, because a latch sets only from its strobe and every move of
        # the reset phase is a clear, which falls. SIGN reaches the outputs only as
        # done & sign, so it counts only in a cycle whose captured DONE is high at some
        # point after the CLK rise.
        set done_high [expr {[trace::at $times [dict get $table done] $start] > $level}]
        foreach time $done_rises {
            if {$time > $start && $time <= $fall} {
                set done_high 1
            }
        }
        set ready [expr {$tend + [dict get $delays tend_valid]}]
        set binding TEND
        set late {}
        set latest_move ""
        foreach name $band_inputs {
            if {$name eq "sign" && !$done_high} {
                continue
            }
            set last ""
            foreach move $moved($name) {
                lassign $move time direction
                if {($time >= $start && $time <= $fall) || ($direction eq "rise" && $time > $fall && $time < $next)} {
                    set last $time
                }
            }
            if {$last eq ""} {
                continue
            }
            set group [expr {[string match q* $name] ? "q" : $name}]
            set arrival [expr {$last + [dict get $delays $group]}]
            if {$arrival > $ready} {
                set ready $arrival
                set binding $name
            }
            if {$last > $tend} {
                lappend late [format "%s %+.0f ps" $name [expr {1e12 * ($last - $tend)}]]
            }
            if {$latest_move eq "" || $last > $latest_move} {
                set latest_move $last
            }
        }
        if {[llength $late]} {
            incr after_tend
        }
        if {$latest_move ne ""} {
            set margin [expr {$latest_move - $tend}]
            if {$latest_after eq "" || $margin > $latest_after} {
                set latest_after $margin
            }
        }
        set ready [expr {$ready - $start}]
        if {[llength $found]} {
            lappend missed $number
        } else {
            set worst [expr {max($worst, $ready)}]
        }
        lappend report [format "cycle %d dV %+.1f uV: TEND %.3f ns, SIGN_O %d MAG %d VALID %d, after TEND %s, ready %.3f ns by %s%s" \
            $number [expr {1e6 * $dv}] [expr {1e9 * ($tend - $start)}] [dict get $read sign_o] [dict get $read mag] \
            [dict get $read valid] [expr {[llength $late] ? [join $late {, }] : "none"}] \
            [expr {1e9 * $ready}] $binding [expr {[llength $found] ? ": [join $found {, }]" : ""}]]
    }
    return [dict create ready_ns [expr {1e9 * $worst}] after_tend $after_tend missed $missed \
        judged [expr {[llength $clock] / 2}] report $report \
        latest_after_ps [expr {$latest_after eq "" ? "" : 1e12 * $latest_after}]]
}

# TRIP POINT FROM A SEARCH RECORD
source [file join [file dirname [info script]] search.tcl]

# DECODE DELAYS OF THE ROUTED ENCODER
source [file join [file dirname [info script]] decode_table.tcl]

proc channel::main {arguments} {
    variable columns
    variable sign_cycles
    variable band_cycles
    variable band_inputs
    lassign $arguments mode path record
    if {$mode eq "band"} {
        set delays [decode_table::read $record]
        set result [band [trace::read $path [concat $columns $band_inputs]] $delays]
        if {2 * [dict get $result judged] != $band_cycles} {
            error "band trace holds [expr {2 * [dict get $result judged]}] cycles, not $band_cycles"
        }
        puts [join [dict get $result report] "\n"]
        if {[llength [dict get $result missed]]} {
            puts "cycles [join [dict get $result missed] {, }] did not read their expected outputs, so no figure is printed"
            return
        }
        puts [format "ready_ns = %.4f" [dict get $result ready_ns]]
        puts "after_tend = [dict get $result after_tend]"
        if {[dict get $result latest_after_ps] eq ""} {
            puts "no counted input moved in a judged cycle"
        } else {
            puts [format "latest_after_tend_ps = %.1f" [dict get $result latest_after_ps]]
        }
        return
    }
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
            error "unknown mode '$mode'; use ramp, sign, sweep, latency or band"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "channel.tcl"} {
    if {[catch {channel::main $argv} message]} {
        puts stderr "channel.tcl: $message"
        exit 1
    }
}
