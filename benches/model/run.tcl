source [file join [file dirname [info script]] .. .. meas model.tcl]
source [file join [file dirname [info script]] .. .. meas ngspice.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable here [file join $root benches model]
    variable reltol 1e-3      ;# every run of this bench; doc/model.md has the check against 1e-4
    variable search_steps 3
    variable search_range 0.3e-3
    variable sweep_points 8   ;# a polarity, log-spaced from 50 mV down to 1 mV
    variable cpu {}
}

proc bench::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the sign-off tool runs this bench"
    }
    return $::env($name)
}

# SWEEP ERRORS
# From 50 mV down to 1 mV, each magnitude positive and then negative.
proc bench::sweep_errors {} {
    variable sweep_points
    set errors {}
    for {set i 0} {$i < $sweep_points} {incr i} {
        set size [format %.6g [expr {0.05 * pow(0.02, double($i) / ($sweep_points - 1))}]]
        lappend errors $size -$size
    }
    return $errors
}

# DECKS
# The deck's own placeholders are filled with this run's files.
proc bench::deck {name extra} {
    variable here
    variable root
    variable reltol
    set dir [environment SIGNOFF_DIR]
    set map [list SIGNOFF_HEADER [environment SIGNOFF_HEADER] SIGNOFF_NETLIST [environment SIGNOFF_NETLIST] \
        PDK_STDCELL [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        RELTOL $reltol ROOT $root {*}$extra]
    spill [file join $dir $name.sp] [string map $map [slurp [file join $here $name.sp]]]
}

# The channel as the sweep benches have it, with the extracted blocks of this run in place of
# the schematics that benches/channel.inc includes.
proc bench::channel_fixture {} {
    variable root
    set lines {}
    foreach line [split [slurp [file join $root benches channel.inc]] "\n"] {
        if {[regexp {^\.include\s+\S*nectime_channel\.spice} $line]} {
            foreach cell [split [slurp [file join $root cells nectime_channel.spice]] "\n"] {
                if {![regexp -nocase {^\.include} $cell]} {
                    lappend lines $cell
                }
            }
        } elseif {[regexp {^\.include\s+(\S+)} $line - name]} {
            lappend lines [string map [list {$ROOT} $root] [slurp [file join $root benches $name]]]
        } else {
            lappend lines $line
        }
    }
    spill [file join [environment SIGNOFF_DIR] channel_fixture.inc] [join $lines "\n"]
}

# The channel's reset nodesets for the comparator and line runs, whose blocks sit at the top
# level. Its DONE is the captured DONE, DONEQ there.
proc bench::line_reset {} {
    variable root
    set text [string map {xch. {} v(done)= v(doneq)=} [slurp [file join $root benches channel_reset.inc]]]
    spill [file join [environment SIGNOFF_DIR] line_reset.inc] $text
}

# The search holds the error at zero, then each sweep error is applied at the CLK fall
# before its cycle, as in benches/stimulus/sweep.inc.
proc bench::channel_stimulus {errors} {
    variable search_steps
    set search $search_steps
    set text "VFBSRC FBSRC TRIP PWL(0 0"
    set previous 0
    set cycle $search
    foreach error $errors {
        append text [format "\n+ %.4e %s %.4e %s" [expr {$cycle * 10e-9}] $previous [expr {$cycle * 10e-9 + 0.1e-9}] $error]
        set previous $error
        incr cycle
    }
    append text " )\n"
    append text [format ".csparam stop=%.4e\n" [expr {5e-9 + $cycle * 10e-9}]]
    spill [file join [environment SIGNOFF_DIR] channel_stimulus.inc] $text
}

# RUN ONE DECK
proc bench::spice {name} {
    variable cpu
    set dir [environment SIGNOFF_DIR]
    dict set cpu $name [ngspice::run $dir $name.sp $name.log]
    set log [slurp [file join $dir $name.log]]
    foreach pattern {{(?n)^\s*(Error|ERROR|Fatal)\M} {(?n)^error:} {Timestep too small} {simulation\(s\) aborted}
        {interrupted due to error} {Transient op finished}} {
        if {[regexp $pattern $log found]} {
            error "ngspice run $name: '$found'; see $dir/$name.log"
        }
    }
}

proc bench::main {} {
    variable search_steps
    variable search_range
    variable cpu
    set dir [environment SIGNOFF_DIR]
    set errors [sweep_errors]

    # BLOCK RUNS
    line_reset
    deck comp {}
    spice comp
    set law [model::fit_law [model::decisions [trace::read [file join $dir comp.txt] $model::comp_columns]]]
    deck line [list LINE_WARM_UP $model::line_warm_up]
    spice line
    set line [model::fit_line [model::line_cycles [trace::read [file join $dir line.txt] $model::line_columns]]]

    # CHANNEL
    channel_fixture
    channel_stimulus $errors
    set center [format %.6f [expr {round(1e6 * [dict get $law v0]) * 1e-6}]]
    deck channel [list SEARCH_STEPS $search_steps SEARCH_RANGE $search_range SEARCH_CENTER $center]
    spice channel
    lassign [model::channel_sweep [trace::read [file join $dir channel.txt] $channel::columns] \
        [search::read [file join $dir search.txt]] $errors $search_steps] trip transistor

    # MODEL
    set parameters [dict create \
        TAU [expr {1e12 * [dict get $law tau]}] T_SAT [expr {1e12 * [dict get $law t_sat]}] \
        V_KNEE [dict get $law v_knee] V_OS $trip \
        T_LAUNCH [expr {1e12 * [dict get $line t_launch]}] T_D [expr {1e12 * [dict get $line t_d]}] \
        T_CAPTURE [expr {1e12 * [dict get $line t_capture]}] T_DONEQ [expr {1e12 * [dict get $line t_doneq]}] \
        T_TEND [expr {1e12 * [dict get $line t_tend]}]]
    spill [file join $dir model_parameters.txt] [join [lmap {name value} $parameters {format "%s %.6g" $name $value}] "\n"]\n
    set modelled [model::sweep $dir model $parameters [lmap error $errors {format "%s 0" [expr {$trip + $error}]}]]
    set result [model::code_error $errors $transistor $modelled]
    spill [file join $dir compare.txt] "[join [dict get $result report] "\n"]\n"

    # FIGURES
    puts "code_error = [dict get $result code_error]"
    puts "reading_error = [dict get $result reading_error]"
    puts [format "tau_ps = %.2f" [dict get $parameters TAU]]
    puts [format "t_sat_ps = %.1f" [dict get $parameters T_SAT]]
    puts [format "v_knee_mv = %.2f" [expr {1e3 * [dict get $parameters V_KNEE]}]]
    puts [format "t_d_ps = %.2f" [dict get $parameters T_D]]
    puts [format "t_launch_ps = %.1f" [dict get $parameters T_LAUNCH]]
    puts [format "v_os_mv = %.4f" [expr {1e3 * $trip}]]
    puts [format "t_tend_ps = %.1f" [dict get $parameters T_TEND]]
    puts [format "t_capture_ps = %.1f" [dict get $parameters T_CAPTURE]]
    puts [format "t_doneq_ps = %.1f" [dict get $parameters T_DONEQ]]
    puts [format "capture_point_ps = %.1f" [expr {1e12 * [dict get $line capture_point]}]]
    puts [format "capture_span_ps = %.1f" [expr {1e12 * [dict get $line capture_span]}]]
    puts [format "fit_rms_ps = %.2f" [expr {1e12 * [dict get $law rms]}]]
    puts [format "comp_trip_mv = %.4f" [expr {1e3 * [dict get $law v0]}]]
    dict for {name seconds} $cpu {
        puts [format "%s_cpu_s = %.1f" $name $seconds]
    }
    puts [format "cpu_s = %.1f" [tcl::mathop::+ {*}[dict values $cpu]]]
}

if {[catch bench::main message]} {
    puts stderr "model bench: $message"
    exit 1
}
