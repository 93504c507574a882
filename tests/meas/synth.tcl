# SYNTHETIC CHANNEL TRACES
# Each cycle is a dict: dv (V), decide (seconds after the CLK rise, or "none"),
# sign, mag, valid (outputs after TEND), tend (seconds after the rise, or "none"),
# clear (seconds after the rise at which SIGN_O and MAG return to 0, or "none").
# The input steps at CLK fall, outputs change at TEND and VALID falls at the
# next CLK rise, as in the channel.
namespace eval synth {
    variable period 10e-9
    variable start 5e-9
    variable step 10e-12
    variable supply 1.2
}

proc synth::level {bit} {
    variable supply
    expr {$bit ? $supply : 0.0}
}

proc synth::write {path cycles {columns {clk dvin done tend sign_o mag3 mag2 mag1 mag0 valid}}} {
    variable period
    variable start
    variable step
    set count [llength $cycles]
    set stop [expr {$start + ($count + 0.5) * $period}]
    set handle [open $path w]
    puts $handle "time [join $columns { }]"
    set outputs [dict create sign_o 0 mag 0 valid 0]
    set samples [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $samples} {incr i} {
        set time [expr {$i * $step}]
        set index [expr {int(floor(($time - $start) / $period))}]
        set phase [expr {$time - $start - $index * $period}]
        set values [dict create clk 0.0 done 0.0 tend 0.0 dvin 0.0]
        set next [expr {min($count - 1, max(0, int(floor(($time - $start + $period / 2) / $period))))}]
        if {$count} {
            dict set values dvin [dict get [lindex $cycles $next] dv]
        }
        if {$index >= 0 && $index < $count} {
            set cycle [lindex $cycles $index]
            if {$phase < $period / 2} {
                dict set values clk [level 1]
                set decide [dict get $cycle decide]
                if {$decide ne "none" && $phase >= $decide} {
                    dict set values done [level 1]
                }
            }
            set tend [dict get $cycle tend]
            if {$tend ne "none" && $phase >= $tend && $phase < $tend + 1e-9} {
                dict set values tend [level 1]
            }
            if {$tend eq "none" || $phase < $tend} {
                dict set outputs valid 0
            } else {
                dict set outputs sign_o [dict get $cycle sign]
                dict set outputs mag [dict get $cycle mag]
                dict set outputs valid [dict get $cycle valid]
            }
            set clear [dict get $cycle clear]
            if {$clear ne "none" && $phase >= $clear} {
                dict set outputs sign_o 0
                dict set outputs mag 0
            }
        }
        set mag [dict get $outputs mag]
        dict set values sign_o [level [dict get $outputs sign_o]]
        dict set values valid [level [dict get $outputs valid]]
        foreach bit {3 2 1 0} {
            dict set values mag$bit [level [expr {($mag >> $bit) & 1}]]
        }
        set row [format %.8e $time]
        foreach name $columns {
            append row " " [format %.8e [dict get $values $name]]
        }
        puts $handle $row
    }
    close $handle
}

# A cycle as a well-behaved channel would give it
proc synth::cycle {dv mag args} {
    set cycle [dict create dv $dv decide 0.4e-9 sign [expr {$dv > 0}] mag $mag valid 1 tend 2.3e-9 clear none]
    if {$dv == 0} {
        dict set cycle decide none
        dict set cycle sign 0
    }
    return [dict merge $cycle $args]
}

# SEARCH RECORDS
# A comparator that trips at trip volts, searched over range as the decks do.
proc synth::record {path trip {steps 12} {range 0.02} args} {
    variable supply
    set options [dict merge {swap 0 tie {} recheck 1} $args]
    set handle [open $path w]
    puts $handle "supply $supply"
    puts $handle "range [expr {-$range}] $range"
    set low [expr {-$range}]
    set high $range
    for {set n 1} {$n <= $steps} {incr n} {
        set input [expr {($low + $high) / 2.0}]
        set positive [expr {$input > $trip}]
        set outp [level $positive]
        set outn [level [expr {!$positive}]]
        if {$n == [dict get $options tie]} {
            set outp 0.6
            set outn 0.6
        }
        puts $handle "step $n $input $outp $outn"
        if {$positive != [dict get $options swap]} {
            set high $input
        } else {
            set low $input
        }
    }
    set found [expr {($low + $high) / 2.0}]
    foreach repeat {1 2} {
        foreach side {1 -1} {
            set input [expr {$found + $side * 0.5e-3}]
            set positive [expr {$input > $trip}]
            if {$repeat == 2 && ![dict get $options recheck]} {
                set positive [expr {!$positive}]
            }
            puts $handle "check $input [level $positive] [level [expr {!$positive}]]"
        }
    }
    close $handle
}
