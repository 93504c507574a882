source [file join [file dirname [info script]] trace.tcl]
source [file join [file dirname [info script]] search.tcl]
source [file join [file dirname [info script]] channel.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable comp_columns {clk dvin decided sign}
    variable line_columns {clk decided doneq tend tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
        tap13 tap14 tap15 tap16 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16}
    variable offset_span 0.8e-3  ;# the comparator's own trip point is sought within this of zero, in V
    variable offset_step 2e-6    ;# and on this grid, in V
    variable large_error 16      ;# code error of a lost VALID or of a sweep with too few codes
    variable read_share 0.45     ;# Q outputs are read this far into the period, before the CLK fall
    variable line_warm_up 3      ;# cycles of the line run before its taps are timed; benches/model/run.tcl gives it to line.sp
}

# DECISIONS OF THE COMPARATOR RUN
# One pair {dV t} per CLK rise with half a period after it: dV at the edge, t from the CLK
# rise to the detector's DONE. The warm-up cycle is dropped. A cycle with no DONE edge or
# whose SIGN disagrees with dV fails the fit. SIGN is read 100 ps after DONE, because a slow
# decision comes close to the CLK fall.
proc model::decisions {table} {
    set times [dict get $table time]
    lassign [trace::clock $table] level rises period
    set found {}
    set number 0
    foreach start [lrange $rises 1 end] {
        incr number
        set stop [expr {$start + $period / 2}]
        if {$stop > [lindex $times end]} {
            break
        }
        set dv [trace::at $times [dict get $table dvin] $start]
        set edge [lindex [trace::crossings $times [dict get $table decided] $level rise $start $stop] 0]
        if {$edge eq ""} {
            error [format "decision edge missing at %+.3f mV" [expr {1000 * $dv}]]
        }
        set positive [expr {[trace::at $times [dict get $table sign] [expr {min($stop, $edge + 100e-12)}]] > $level}]
        if {$positive != ($dv > 0)} {
            error [format "cycle %d at %+.3f mV decided with the other sign" $number [expr {1000 * $dv}]]
        }
        lappend found [list $dv [expr {$edge - $start}]]
    }
    if {[llength $found] < 6} {
        error "comparator record holds [llength $found] decided cycles, too few for the fit"
    }
    return $found
}

# STRAIGHT LINE
# Least squares of y on x. Returns intercept, slope and the sum of squared residuals.
proc model::line_fit {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {$residual + ($y - $intercept - $slope * $x) ** 2}]
    }
    return [list $intercept $slope $residual]
}

# DECISION LAW FOR ONE TRIP POINT
# t = t_sat + tau ln(V_knee / |dV - v0|) below the knee and t_sat above it. Every split of the
# magnitudes into a law part (at least three of them) and a flat part (at least one) is fitted,
# the law by least squares in ln|x| and the flat part by its mean. A split counts only where
# the knee it gives lies between its two parts. Returns {residual tau t_sat knee} or {}.
proc model::hinge {points v0} {
    set sizes {}
    foreach point $points {
        lassign $point dv time
        lappend sizes [list [expr {abs($dv - $v0)}] $time]
    }
    set sizes [lsort -real -index 0 $sizes]
    set distinct [lsort -real -unique [lmap pair $sizes {lindex $pair 0}]]
    set best {}
    for {set split 3} {$split < [llength $distinct]} {incr split} {
        set edge [lindex $distinct [expr {$split - 1}]]
        set next [lindex $distinct $split]
        set xs {}
        set ys {}
        set flat {}
        foreach pair $sizes {
            lassign $pair size time
            if {$size <= $edge} {
                lappend xs [expr {log($size)}]
                lappend ys $time
            } else {
                lappend flat $time
            }
        }
        lassign [line_fit $xs $ys] intercept slope residual
        set tau [expr {-$slope}]
        if {$tau <= 0} {
            continue
        }
        set t_sat [expr {[tcl::mathop::+ {*}$flat] / double([llength $flat])}]
        foreach time $flat {
            set residual [expr {$residual + ($time - $t_sat) ** 2}]
        }
        set knee [expr {exp(($intercept - $t_sat) / $tau)}]
        if {$knee < $edge || $knee > $next} {
            continue
        }
        if {$best eq "" || $residual < [lindex $best 0]} {
            set best [list $residual $tau $t_sat $knee]
        }
    }
    return $best
}

# LAW WITH NO KNEE IN THE RECORD
# A comparator that still follows the law at its largest input has no knee to fit. The law is
# then fitted over every input, and the knee is put at the largest one, with t_sat the law's
# value there. Returns {residual tau t_sat knee} or {}.
proc model::unbent {points v0} {
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point dv time
        lappend xs [expr {log(abs($dv - $v0))}]
        lappend ys $time
    }
    lassign [line_fit $xs $ys] intercept slope residual
    set tau [expr {-$slope}]
    if {$tau <= 0} {
        return {}
    }
    set knee [expr {exp([tcl::mathfunc::max {*}$xs])}]
    return [list $residual $tau [expr {$intercept - $tau * log($knee)}] $knee]
}

# BEST FIT OVER THE TRIP POINT
# Runs the fit named by law (hinge or unbent) at every v0 of the grid within offset_span of
# zero, short of the smallest input. Returns {residual tau t_sat knee v0} of the best, or {}.
proc model::best_over_trip {law points} {
    variable offset_span
    variable offset_step
    set best {}
    set steps [expr {int(round($offset_span / $offset_step))}]
    set smallest [tcl::mathfunc::min {*}[lmap point $points {expr {abs([lindex $point 0])}}]]
    for {set i -$steps} {$i <= $steps} {incr i} {
        set v0 [expr {$i * $offset_step}]
        if {abs($v0) >= 0.9 * $smallest} {
            continue
        }
        set fit [$law $points $v0]
        if {$fit ne "" && ($best eq "" || [lindex $fit 0] < [lindex $best 0])} {
            set best [list {*}$fit $v0]
        }
    }
    return $best
}

# DECISION LAW
# The comparator's own trip point v0 is taken on a grid within offset_span of zero, where the
# hinge fits best, or the unbent law where no hinge fits. Returns tau, t_sat, knee and v0 (s and
# V) and the rms residual.
proc model::fit_law {points} {
    variable offset_span
    variable offset_step
    set best [best_over_trip hinge $points]
    if {$best eq ""} {
        set best [best_over_trip unbent $points]
    }
    if {$best eq ""} {
        error "no decision law fits the comparator record"
    }
    lassign $best residual tau t_sat knee v0
    if {abs($v0) > $offset_span - 1.5 * $offset_step} {
        error [format "the comparator's own trip point %+.3f mV lies at the end of the fitted range" [expr {1000 * $v0}]]
    }
    return [dict create tau $tau t_sat $t_sat v_knee $knee v0 $v0 rms [expr {sqrt($residual / [llength $points])}]]
}

# LINE AND CAPTURE RUN
# Per cycle: the tap times and TEND after the CLK rise, the DONE edge, DONE to the captured
# DONE and to Q1, and the taps captured, read before the CLK fall. Q must read as a
# thermometer code. The warm-up cycles are dropped, because the line starts late from its
# operating point and the replica's input node settles over them.
proc model::line_cycles {table} {
    variable read_share
    variable line_warm_up
    set times [dict get $table time]
    lassign [trace::clock $table] level rises period
    set found {}
    foreach start [lrange $rises $line_warm_up end] {
        set stop [expr {$start + $period / 2}]
        if {$stop > [lindex $times end]} {
            break
        }
        set taps {}
        foreach index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
            set edge [lindex [trace::crossings $times [dict get $table tap$index] $level rise $start $stop] 0]
            if {$edge eq ""} {
                error [format "tap %d has no edge in the cycle at %.2f ns" $index [expr {1e9 * $start}]]
            }
            lappend taps [expr {$edge - $start}]
        }
        set tend [lindex [trace::crossings $times [dict get $table tend] $level rise $start $stop] 0]
        if {$tend eq ""} {
            error [format "TEND has no edge in the cycle at %.2f ns" [expr {1e9 * $start}]]
        }
        set cycle [dict create taps $taps tend [expr {$tend - $start}] done {}]
        set done [lindex [trace::crossings $times [dict get $table decided] $level rise $start $stop] 0]
        if {$done ne "" && $done < $tend} {
            set read [expr {$start + $read_share * $period}]
            set captured 0
            foreach index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
                set high [expr {[trace::at $times [dict get $table q$index] $read] > $level}]
                if {$high && $captured != $index - 1} {
                    error [format "Q%d is high above a low Q in the cycle at %.2f ns" $index [expr {1e9 * $start}]]
                }
                if {$high} {
                    incr captured
                }
            }
            set doneq [lindex [trace::crossings $times [dict get $table doneq] $level rise $done $read] 0]
            if {$doneq eq ""} {
                error [format "captured DONE has no edge in the cycle at %.2f ns" [expr {1e9 * $start}]]
            }
            dict set cycle done [expr {$done - $start}]
            dict set cycle captured $captured
            dict set cycle doneq [expr {$doneq - $done}]
            if {$captured} {
                set first [lindex [trace::crossings $times [dict get $table q1] $level rise $done $read] 0]
                if {$first eq ""} {
                    error [format "Q1 is high with no edge after DONE in the cycle at %.2f ns" [expr {1e9 * $start}]]
                }
                dict set cycle capture [expr {$first - $done}]
            }
        }
        lappend found $cycle
    }
    return $found
}

# LINE PARAMETERS
# t_d and the line's intercept a are fitted over the mean tap times, tap k at a + k t_d. Each
# capture cycle with n taps captured bounds the capture point c (after DONE): tap n rose
# before it and tap n + 1 after. The model freezes tap k when it rises no later than the
# decision, so its taps are the measured ones less c, and with its tap k at
# T_LAUNCH + (k + 1) T_D, T_LAUNCH = a - t_d - c.
proc model::fit_line {cycles} {
    set sums [lrepeat 16 0.0]
    foreach cycle $cycles {
        set sums [lmap sum $sums tap [dict get $cycle taps] {expr {$sum + $tap}}]
    }
    set means [lmap sum $sums {expr {$sum / [llength $cycles]}}]
    lassign [line_fit {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} $means] intercept t_d
    if {$t_d <= 0} {
        error "tap times do not increase along the line"
    }
    set low -inf
    set high inf
    set doneqs {}
    set captures {}
    set tends {}
    foreach cycle $cycles {
        lappend tends [dict get $cycle tend]
        if {[dict get $cycle done] eq ""} {
            continue
        }
        set done [dict get $cycle done]
        set taps [dict get $cycle taps]
        set captured [dict get $cycle captured]
        if {$captured > 0} {
            set low [expr {max($low, [lindex $taps [expr {$captured - 1}]] - $done)}]
            lappend captures [dict get $cycle capture]
        }
        if {$captured < 16} {
            set high [expr {min($high, [lindex $taps $captured] - $done)}]
        }
        lappend doneqs [dict get $cycle doneq]
    }
    if {$low == -Inf || $high == Inf} {
        error "the capture cycles do not bound the capture point from both sides"
    }
    if {$low > $high} {
        error [format "the capture cycles disagree: the capture point lies after %.1f ps and before %.1f ps" \
            [expr {1e12 * $low}] [expr {1e12 * $high}]]
    }
    set capture_point [expr {($low + $high) / 2}]
    set worst 0.0
    foreach mean $means k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
        set worst [expr {max($worst, abs($mean - $intercept - $k * $t_d))}]
    }
    return [dict create t_d $t_d t_launch [expr {$intercept - $t_d - $capture_point}] \
        capture_point $capture_point capture_span [expr {$high - $low}] tap_residual $worst \
        t_tend [expr {[tcl::mathop::+ {*}$tends] / [llength $tends]}] \
        t_doneq [expr {[tcl::mathop::+ {*}$doneqs] / [llength $doneqs]}] \
        t_capture [expr {[tcl::mathop::+ {*}$captures] / [llength $captures]}]]
}

# TRIP POINT
# The successive approximation of benches/model/search.inc, replayed by meas/search.tcl. This
# search makes no check cycles.
proc model::trip {record steps} {
    if {[llength [dict get $record checks]]} {
        error "search record holds check lines, which this search does not make"
    }
    if {[llength [dict get $record steps]] != $steps} {
        error "search record holds [llength [dict get $record steps]] steps, not $steps"
    }
    return [search::replay $record]
}

# CHANNEL SWEEP
# The cycles after the search, each read against the trip point. Their errors must be the
# ones the bench applied, in order.
proc model::channel_sweep {table record errors steps} {
    set trip [trip $record $steps]
    set cycles [channel::cycles $table]
    set search [expr {[llength [dict get $record steps]] + [llength [dict get $record checks]]}]
    if {[llength $cycles] != $search + [llength $errors]} {
        error "channel trace holds [llength $cycles] cycles, not $search search cycles and [llength $errors] sweep cycles"
    }
    set found {}
    foreach cycle [lrange $cycles $search end] error $errors {
        set applied [expr {[dict get $cycle dv] - $trip}]
        if {abs($applied - $error) > 2e-6} {
            error [format "sweep cycle holds %+.4f mV where %+.4f mV belongs" [expr {1000 * $applied}] [expr {1000 * $error}]]
        }
        lappend found [dict create error $error sign [dict get $cycle sign] mag [dict get $cycle mag] valid [dict get $cycle valid]]
    }
    return [list $trip $found]
}

# MODEL SWEEP
# The model and the encoder in Icarus (benches/model/sweep_tb.sv) with the given parameters,
# one cycle a line of "DV V_N" in the inputs, written to FOLDER as NAME.inputs, NAME.vvp and
# NAME.codes. Returns the readings of read_codes.
proc model::sweep {folder name parameters lines} {
    variable root
    set inputs [file join $folder $name.inputs]
    set handle [open $inputs w]
    puts $handle [join $lines "\n"]
    close $handle
    set options {}
    dict for {key value} $parameters {
        lappend options -Pnectime_model_sweep.$key=$value
    }
    exec iverilog -g2012 -o [file join $folder $name.vvp] {*}$options \
        [file join $root benches model sweep_tb.sv] [file join $root model nectime_model.sv] \
        [file join $root rtl nectime_enc.sv] 2>@1
    exec vvp -n [file join $folder $name.vvp] +inputs=$inputs > [file join $folder $name.codes] 2>@1
    return [read_codes [file join $folder $name.codes] [llength $lines]]
}

# MODEL SWEEP OUTPUT
# One line a cycle from the Icarus bench: "code DV SIGN_O MAG VALID".
proc model::read_codes {path count} {
    if {![file readable $path]} {
        error "model output $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set found {}
    foreach line $lines {
        if {[lindex $line 0] ne "code"} {
            continue
        }
        if {[llength $line] != 5} {
            error "model output line is not understood: $line"
        }
        lassign $line - dv sign mag valid
        if {![string is double -strict $dv] || $sign ni {0 1} || ![string is integer -strict $mag] || $mag < 0 || $mag > 15 || $valid ni {0 1}} {
            error "model output line is not understood: $line"
        }
        lappend found [dict create dv $dv sign $sign mag $mag valid $valid]
    }
    if {[llength $found] != $count} {
        error "model output holds [llength $found] cycles, not $count"
    }
    return $found
}

# CODE ERROR
# Each reading is a signed code, +MAG or -MAG by SIGN_O, so the zero bin and a decision that
# passed every tap are both 0. code_error is the largest |model code - transistor code|. A lost
# VALID in either counts as large_error, and so does a sweep in which the channel reads a
# non-zero code at fewer than half its errors, which would leave too little to compare. The
# reading error compares SIGN_O and MAG apart, so a sign apart counts as large_error there.
proc model::signed_code {reading} {
    expr {[dict get $reading sign] ? [dict get $reading mag] : -[dict get $reading mag]}
}

proc model::code_error {errors transistor modelled} {
    variable large_error
    set worst 0
    set readings 0
    set coded 0
    set report {}
    foreach error $errors channel $transistor model $modelled {
        set faults {}
        foreach {name reading} [list channel $channel model $model] {
            if {![dict get $reading valid]} {
                lappend faults "$name VALID low"
            }
        }
        if {[llength $faults]} {
            set difference $large_error
        } else {
            set difference [expr {abs([signed_code $model] - [signed_code $channel])}]
            if {[signed_code $channel] != 0} {
                incr coded
            }
        }
        if {[dict get $model sign] != [dict get $channel sign] || [dict get $model valid] != [dict get $channel valid]} {
            set readings $large_error
        } else {
            set readings [expr {max($readings, abs([dict get $model mag] - [dict get $channel mag]))}]
        }
        set worst [expr {max($worst, $difference)}]
        lappend report [format "error %+8.3f mV  channel %+3d  model %+3d  %d%s" [expr {1000 * $error}] \
            [signed_code $channel] [signed_code $model] $difference \
            [expr {[llength $faults] ? ": [join $faults {, }]" : ""}]]
    }
    if {2 * $coded < [llength $errors]} {
        lappend report "the channel read a non-zero code at $coded of [llength $errors] errors"
        set worst $large_error
    }
    return [dict create code_error $worst reading_error $readings report $report]
}
