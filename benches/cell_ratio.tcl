source [file join [file dirname [info script]] .. meas cell_ratio.tcl]
source [file join [file dirname [info script]] .. meas ngspice.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work [file join $root build cell_ratio]
    variable deck [file join $root benches cell_ratio.sp]
    variable limits [file join $root signoff nectime.limits.toml]
    variable options "seed=1 method=gear reltol=1e-4"   ;# the [spice] options of signoff/nectime.toml
    variable cpu {}
}

proc bench::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc bench::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach path [list [file join $kit libs.tech ngspice models cornerMOSlv.lib] \
        [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    return $kit
}

# RUN DECK
# The deck after a header of the corner's models, as the sign-off tool writes one. The
# corner's vdd goes after the deck's own, because the last definition wins.
proc bench::run_deck {name corner} {
    variable deck
    variable options
    set kit [kit]
    set models [file join $kit libs.tech ngspice models]
    set lines [split [string trimright [flow::read_file $deck]] \n]
    if {[string tolower [string trim [lindex $lines end]]] ne ".end"} {
        error "$deck does not end with .end"
    }
    set header [list \
        [format "* cell_ratio at %s, %s, %s V, %s C" $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]] \
        ".lib $models/cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib $models/cornerCAP.lib cap_[dict get $corner cap]" \
        ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        ".option $options" \
        ".temp [dict get $corner temp]"]
    set closing [list ".param vdd=[dict get $corner vdd]" .end]
    join [concat $header [lrange $lines 1 end-1] $closing] \n
}

proc bench::spiceinit {} {
    set osdi [file join [kit] libs.tech ngspice osdi]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi $osdi/$name.osdi"
    }
    join $lines \n
}

# RUN ONE CORNER
# ngspice reads the .spiceinit of its working folder.
proc bench::simulate {name corner} {
    variable work
    variable cpu
    set dir [file join $work $name]
    file mkdir $dir
    spill [file join $dir .spiceinit] "[spiceinit]\n"
    spill [file join $dir run.sp] "[run_deck $name $corner]\n"
    dict set cpu $name [ngspice::run $dir run.sp run.log]
    cell_ratio::delays [file join $dir run.log]
}

proc bench::main {} {
    variable work
    variable limits
    variable cpu

    # Every run starts clean, so no figure can come from an earlier run.
    file delete -force $work
    file mkdir $work

    set corners [cell_ratio::corners $limits]
    set hot [simulate ss_hot [dict get $corners ss_hot]]
    set cold [simulate ss_cold [dict get $corners ss_cold]]
    puts [format "ngspice CPU %.1f s at ss_hot, %.1f s at ss_cold" [dict get $cpu ss_hot] [dict get $cpu ss_cold]]
    puts [cell_ratio::report $hot $cold]
}

if {[catch bench::main message]} {
    puts stderr "cell_ratio: $message"
    exit 1
}
