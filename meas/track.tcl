source [file join [file dirname [info script]] trace.tcl]

namespace eval track {
    variable columns {clk dvin done sign tend decided launch tap_first tap_last q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16}
}

# FIRST RISE IN A WINDOW, OR EMPTY
proc track::first_rise {times values level from to} {
    lindex [trace::crossings $times $values $level rise $from $to] 0
}

# PER-CYCLE TIMES AND TAPS
# Decision time is CLK rise to the captured DONE rise, and the detector's own DONE (decided) is
# kept beside it for the replica's lead. Taps passed are the Q outputs high
# just before TEND, which is when the encoder loads them. The Q16 margin counts
# only a cycle that decided before TEND, because a later DONE is ignored.
proc track::cycles {table} {
    set times [dict get $table time]
    lassign [trace::clock $table] level rises period
    set found {}
    foreach start $rises {
        set stop [expr {$start + $period / 2}]
        if {$stop > [lindex $times end]} {
            break
        }
        set tend [first_rise $times [dict get $table tend] $level $start $stop]
        set first [first_rise $times [dict get $table tap_first] $level $start $stop]
        set last [first_rise $times [dict get $table tap_last] $level $start $stop]
        set launch [first_rise $times [dict get $table launch] $level $start $stop]
        if {$tend eq "" || $first eq "" || $last eq "" || $launch eq ""} {
            error [format "cycle at %.2f ns has no TEND, LAUNCH, tap 1 or tap 16 edge" [expr {1e9 * $start}]]
        }
        set taps 0
        foreach index {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
            incr taps [expr {[trace::at $times [dict get $table q$index] [expr {$tend - 10e-12}]] > $level}]
        }
        set done [first_rise $times [dict get $table done] $level $start $stop]
        set decided [first_rise $times [dict get $table decided] $level $start $stop]
        set q16 [first_rise $times [dict get $table q16] $level $start $stop]
        set positive [expr {[trace::at $times [dict get $table sign] [expr {$tend - 10e-12}]] > $level}]
        lappend found [dict create dv [trace::at $times [dict get $table dvin] $start] \
            decision [expr {$done eq "" ? "" : $done - $start}] taps $taps positive $positive \
            decided [expr {$decided eq "" ? "" : $decided - $start}] start_line [expr {$launch - $start}] \
            launch [expr {$first - $start}] tap_delay [expr {($last - $first) / 15.0}] \
            tap16_margin [expr {$tend - $last}] strobe [expr {$tend - $start}] \
            q16_margin [expr {$q16 eq "" || $done eq "" || $done > $tend ? "" : $tend - $q16}]]
    }
    return $found
}

# DECISION LAW FROM A LEAST-SQUARES FIT
# t_dec = a - tau ln|dV| over the decided cycles from 1 to 10 mV, below the knee at every corner.
# Returns tau and a.
proc track::fit {cycles} {
    set xs {}
    set ys {}
    foreach cycle $cycles {
        set size [expr {abs([dict get $cycle dv])}]
        if {$size >= 0.99e-3 && $size <= 10.01e-3} {
            if {[dict get $cycle decision] eq ""} {
                error [format "decision edge missing at %+.1f mV" [expr {1000 * [dict get $cycle dv]}]]
            }
            lappend xs [expr {log($size)}]
            lappend ys [dict get $cycle decision]
        }
    }
    set count [llength $xs]
    if {$count < 3} {
        error "only $count decided cycles between 1 and 10 mV"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    set tau [expr {-$sxy / $sxx}]
    return [list $tau [expr {$mean_y + $tau * $mean_x}]]
}

# SUMMARY
# t_sat is the later decision of the two polarities at 300 mV, far above the knee. V_knee is where
# the fitted law meets t_sat, and N_1mV counts the tap delays from t_sat to the fitted 1 mV
# decision. The replica's lead is LAUNCH less the detector's DONE at 300 mV, both polarities
# averaged, and n_1mv_launch counts the tap delays from LAUNCH to the fitted 1 mV decision.
# tap_50mv and tap_1mv are the most taps passed by either polarity. The strobe margin is
# taken from tap 16 in every cycle, and from Q16 where a decided cycle set it. clk_tend_ns is the
# latest TEND after its CLK rise. wrong_signs counts the
# cycles of 1 mV and more whose SIGN at TEND is not that of the error.
proc track::summary {cycles} {
    lassign [fit $cycles] tau intercept
    set delays {}
    set launches {}
    set starts {}
    set leads {}
    set margins {}
    set tap_margins {}
    set strobes {}
    set decisions [dict create 50 {} 300 {}]
    set taps [dict create 50 0 1 0]
    set wrong 0
    foreach cycle $cycles {
        if {abs([dict get $cycle dv]) > 0.99e-3 && [dict get $cycle positive] != ([dict get $cycle dv] > 0)} {
            incr wrong
        }
        lappend delays [dict get $cycle tap_delay]
        lappend launches [dict get $cycle launch]
        lappend starts [dict get $cycle start_line]
        lappend tap_margins [dict get $cycle tap16_margin]
        lappend strobes [dict get $cycle strobe]
        if {[dict get $cycle q16_margin] ne ""} {
            lappend margins [dict get $cycle q16_margin]
        }
        set size [expr {abs([dict get $cycle dv])}]
        foreach mv {50 1} {
            if {abs($size - $mv * 1e-3) < 1e-5} {
                dict set taps $mv [expr {max([dict get $taps $mv], [dict get $cycle taps])}]
            }
        }
        foreach mv {50 300} {
            if {abs($size - $mv * 1e-3) < 1e-5} {
                if {[dict get $cycle decision] eq ""} {
                    error [format "decision edge missing at %+.1f mV" [expr {1000 * [dict get $cycle dv]}]]
                }
                dict lappend decisions $mv [dict get $cycle decision]
                if {$mv == 300} {
                    if {[dict get $cycle decided] eq ""} {
                        error [format "detector DONE missing at %+.1f mV" [expr {1000 * [dict get $cycle dv]}]]
                    }
                    lappend leads [expr {[dict get $cycle start_line] - [dict get $cycle decided]}]
                }
            }
        }
    }
    if {[llength [dict get $decisions 300]] < 2} {
        error "need a decided cycle at +300 mV and at -300 mV for t_sat"
    }
    if {[llength [dict get $decisions 50]] < 1} {
        error "no decided cycle at 50 mV"
    }
    set t_sat [tcl::mathfunc::max {*}[dict get $decisions 300]]
    set tap_delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set knee [expr {exp(($intercept - $t_sat) / $tau)}]
    set count_1mv [expr {($intercept - $tau * log(1e-3) - $t_sat) / $tap_delay}]
    set start_line [expr {[tcl::mathop::+ {*}$starts] / [llength $starts]}]
    set count_launch [expr {($intercept - $tau * log(1e-3) - $start_line) / $tap_delay}]
    set result [dict create tau_ps [expr {1e12 * $tau}] t_d_ps [expr {1e12 * $tap_delay}] ratio [expr {$tau / $tap_delay}] \
        t_sat_ps [expr {1e12 * $t_sat}] v_knee_mv [expr {1e3 * $knee}] n_1mv $count_1mv \
        lead_ps [expr {1e12 * [tcl::mathop::+ {*}$leads] / [llength $leads]}] n_1mv_launch $count_launch \
        tdec50_ps [expr {1e12 * [tcl::mathfunc::min {*}[dict get $decisions 50]]}] \
        launch_ps [expr {1e12 * [tcl::mathop::+ {*}$launches] / [llength $launches]}] \
        tap_50mv [dict get $taps 50] tap_1mv [dict get $taps 1] \
        tap16_tend_ns [expr {1e9 * [tcl::mathfunc::min {*}$tap_margins]}] \
        clk_tend_ns [expr {1e9 * [tcl::mathfunc::max {*}$strobes]}] wrong_signs $wrong]
    if {[llength $margins]} {
        dict set result q16_tend_ns [expr {1e9 * [tcl::mathfunc::min {*}$margins]}]
    }
    return $result
}

proc track::main {arguments} {
    variable columns
    set cycles [cycles [trace::read [lindex $arguments 0] $columns]]
    foreach cycle $cycles {
        puts [format "dV %+6.1f mV  decision %s  sign %s  taps %2d" [expr {1000 * [dict get $cycle dv]}] \
            [expr {[dict get $cycle decision] eq "" ? "none" : [format "%.1f ps" [expr {1e12 * [dict get $cycle decision]}]]}] \
            [expr {[dict get $cycle positive] ? "+" : "-"}] [dict get $cycle taps]]
    }
    set result [summary $cycles]
    if {![dict exists $result q16_tend_ns]} {
        puts "no decided cycle set Q16, so only tap16_tend_ns is given"
    }
    dict for {name value} $result {
        puts [format "%s = %.4g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "track.tcl"} {
    if {[catch {track::main $argv} message]} {
        puts stderr "track.tcl: $message"
        exit 1
    }
}
