# Writes the datasheet's curve data into build/curves and draws doc/decision_time.png and
# doc/tracking.png with doc/curves.gp.
# Usage: tclsh doc/curves.tcl TRACK_RUN LABEL
# TRACK_RUN holds spec/track/CORNER/post.log (build/corners after `make corners`); LABEL names
# that run in the plot. The tracking plot reads model/parameters.txt, which names its own run.

set corners {tt ss_hot ss_cold ff_cold}
lassign $argv run label
if {$label eq ""} {
    error "usage: tclsh doc/curves.tcl TRACK_RUN LABEL"
}
file mkdir build/curves

# DECISION TIME AGAINST INPUT
foreach corner $corners {
    set log [file join $run spec track $corner post.log]
    set handle [open $log]
    set points {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^dV\s+([+-][0-9.]+) mV\s+decision\s+([0-9.]+) ps} $line -> millivolts picoseconds]
                && $millivolts != 0} {
            lappend points [list [expr {abs($millivolts)}] [expr {$millivolts > 0}] $picoseconds]
        }
    }
    close $handle
    if {[llength $points] == 0} {
        error "$log holds no decision times"
    }
    foreach polarity {1 0} name {positive negative} {
        set out [open build/curves/${corner}_$name.dat w]
        foreach point [lsort -real -index 0 $points] {
            lassign $point millivolts sign picoseconds
            if {$sign == $polarity} {
                puts $out "$millivolts [expr {$picoseconds / 1000.0}]"
            }
        }
        close $out
    }
}

# TAU AND T_D OVER CORNERS
set handle [open model/parameters.txt]
set out [open build/curves/tracking.dat w]
set index 0
foreach line [split [read $handle] "\n"] {
    if {[string match "corner *" $line]} {
        set fields [dict create {*}[lrange $line 2 end]]
        puts $out [format "%d %s %.1f %.2f %.3f" $index [lindex $line 1] [dict get $fields TAU] \
            [dict get $fields T_D] [expr {[dict get $fields TAU] / [dict get $fields T_D]}]]
        incr index
    }
}
close $handle
close $out
if {$index != 4} {
    error "model/parameters.txt holds $index corners, not 4"
}

exec gnuplot -e "label='$label'" doc/curves.gp
