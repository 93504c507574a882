source [file join [file dirname [info script]] .. .. meas model.tcl]

namespace eval transfer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable out [file join $root build transfer]
    variable samples 30
    variable seed 20261224
    variable step 0.1e-3
    variable span 60e-3
    # Offset sigma of the offset row and noise of the noise bench, from the clean-clone CI run
    # of commit 61a1290. The offset row has no ff_cold corner, so ff_cold takes the largest
    # sigma, and the noise bench runs at tt only, so every corner takes its figure.
    variable sigma {tt 1.40e-3 ss_hot 1.52e-3 ss_cold 1.19e-3 ff_cold 1.52e-3}
    variable noise 0.37e-3
}

# PARAMETER TABLE
# model/parameters.txt: comment lines naming the run, then one line a corner, "corner NAME"
# followed by NAME VALUE pairs as the model bench wrote them.
proc transfer::parameters {} {
    variable root
    set path [file join $root model parameters.txt]
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set table {}
    foreach line [split [read $handle] "\n"] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {[lindex $line 0] ne "corner" || [llength $line] % 2} {
            error "parameter line is not understood: $line"
        }
        dict set table [lindex $line 1] [lrange $line 2 end]
    }
    close $handle
    return $table
}

# SEEDED NORMAL SAMPLES
# Box-Muller on Tcl's own seeded generator, so a run repeats exactly.
proc transfer::normal {} {
    set u [expr {max(1e-12, rand())}]
    expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}
}

proc transfer::corner {name parameters} {
    variable out
    variable samples
    variable step
    variable span
    variable sigma
    variable noise
    set count [expr {int(round(2 * $span / $step)) + 1}]
    set offsets [list 0.0]
    for {set i 1} {$i < $samples} {incr i} {
        lappend offsets [expr {[dict get $sigma $name] * [normal]}]
    }

    # INPUTS
    # The sample's offset moves the trip point, so it is taken off the input.
    set lines {}
    foreach offset $offsets {
        for {set i 0} {$i < $count} {incr i} {
            set dv [expr {-$span + $i * $step}]
            lappend lines [format "%.7f %.7f" [expr {$dv - $offset}] [expr {$noise * [normal]}]]
        }
    }
    set codes [model::sweep $out $name $parameters $lines]

    # TRANSFER AND ITS MISSES
    # The signed index runs 0 (largest negative) to 31 (largest positive). Where both inputs
    # lie three noise sigmas or more from the sample's trip point, a step where the index falls
    # by two or more as the input rises is a miss. So is a wrong sign at 5 mV or more from the
    # trip point, or a cycle without VALID. A fall of one code is noise at a code edge and is
    # counted in the edge's width instead. Nearer the trip point noise decides the sign.
    set trip [dict get $parameters V_OS]
    set data [open [file join $out $name.dat] w]
    set falls 0
    set signs 0
    set invalid 0
    set widths {}
    foreach offset $offsets number [lsequence $samples] {
        set previous {}
        set seen {}
        for {set i 0} {$i < $count} {incr i} {
            set code [lindex $codes [expr {$number * $count + $i}]]
            set dv [expr {-$span + $i * $step}]
            set index [channel::index $code]
            set signed [model::signed_code $code]
            puts $data [format "%d %.4f %d %d" $number [expr {1e3 * $dv}] $index $signed]
            if {![dict get $code valid]} {
                incr invalid
            }
            set error [expr {$dv - $trip - $offset}]
            if {abs($error) >= 5e-3 && [dict get $code sign] != ($error > 0)} {
                incr signs
            }
            if {abs($error) >= 3 * $noise && $previous ne "" && $index <= $previous - 2} {
                incr falls
            }
            set previous [expr {abs($error) >= 3 * $noise ? $index : ""}]
            # first and last input at which each index is read
            if {![dict exists $seen $index]} {
                dict set seen $index [list $dv $dv]
            } else {
                dict set seen $index [list [lindex [dict get $seen $index] 0] $dv]
            }
        }
        # A code edge's width is how far the two neighbours' readings overlap.
        if {$number == 0} {
            foreach index [lsort -integer [dict keys $seen]] {
                if {[dict exists $seen [expr {$index + 1}]]} {
                    set overlap [expr {[lindex [dict get $seen $index] 1] - [lindex [dict get $seen [expr {$index + 1}]] 0]}]
                    lappend widths [expr {max(0.0, $overlap + $step)}]
                }
            }
        }
        puts $data ""
    }
    close $data
    set widest [tcl::mathfunc::max 0.0 {*}$widths]
    set mean [expr {[llength $widths] ? [tcl::mathop::+ {*}$widths] / [llength $widths] : 0.0}]
    return [dict create falls $falls misses_5mv $signs invalid $invalid edges [llength $widths] \
        mean_width_mv [expr {1e3 * $mean}] widest_mv [expr {1e3 * $widest}]]
}

proc transfer::lsequence {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

proc transfer::main {} {
    variable out
    variable seed
    file mkdir $out
    expr {srand($seed)}
    set table [parameters]
    foreach name {tt ss_hot ss_cold ff_cold} {
        if {![dict exists $table $name]} {
            error "model/parameters.txt has no corner $name"
        }
        set result [corner $name [dict get $table $name]]
        puts [format "%-8s edges %2d  mean width %.2f mV  widest %.2f mV  falls %d  wrong at 5 mV %d  VALID low %d" \
            $name [dict get $result edges] [dict get $result mean_width_mv] [dict get $result widest_mv] \
            [dict get $result falls] [dict get $result misses_5mv] [dict get $result invalid]]
    }
}

if {[catch transfer::main message]} {
    puts stderr "transfer: $message"
    exit 1
}
