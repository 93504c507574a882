source [file join [file dirname [info script]] flow.tcl]

namespace eval cell_ratio {
    variable figures {delay_rise_ps delay_fall_ps}
    variable corner_names {ss_hot ss_cold}

    # ngspice in batch exits 0 after an error in its control section, so the log decides.
    variable failures {
        {^\s*(Error|ERROR|Fatal)\M.*$}
        {^.*\mfailed!.*$}
        {^.*Timestep too small.*$}
        {^.*simulation\(s\) aborted.*$}
        {^.*interrupted due to error.*$}
    }
}

# CORNERS
# The two slow corners as the locked limits give them: process, vdd, temp and the cap corner.
proc cell_ratio::corners {path} {
    variable corner_names
    set found {}
    set inside 0
    foreach line [split [flow::read_file $path] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} {
                lappend found [dict create]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(\S+))$} $line - key text bare]} {
            error "$path: unreadable corner line '$line'"
        }
        lset found end [dict replace [lindex $found end] $key [expr {$text ne "" ? $text : $bare}]]
    }

    set result [dict create]
    foreach corner $found {
        if {![dict exists $corner name] || [dict get $corner name] ni $corner_names} {
            continue
        }
        set name [dict get $corner name]
        if {[dict exists $result $name]} {
            error "$path: corner $name is given twice"
        }
        foreach key {process vdd temp cap} {
            if {![dict exists $corner $key]} {
                error "$path: corner $name has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner $name $key is not a number: '[dict get $corner $key]'"
            }
        }
        dict set result $name [dict filter $corner key process vdd temp cap]
    }
    foreach name $corner_names {
        if {![dict exists $result $name]} {
            error "$path: corner $name is missing"
        }
    }
    return $result
}

# DELAYS OF ONE RUN
# Both figures exactly once, as positive numbers, from a log without an ngspice error.
proc cell_ratio::delays {path} {
    variable figures
    variable failures
    set text [flow::read_file $path]
    foreach pattern $failures {
        if {[regexp -line -- $pattern $text found]} {
            error "$path: ngspice reported '[string trim $found]'"
        }
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(delay_\w*)\s*=(.*)$} $line - name value]} {
            continue
        }
        set value [string trim $value]
        if {$name ni $figures} {
            error "$path: unknown figure in '$line'"
        }
        if {[dict exists $result $name]} {
            error "$path: $name is given twice"
        }
        if {![regexp {^[+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] || $value <= 0} {
            error "$path: $name is not a positive delay: '$value'"
        }
        dict set result $name $value
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "$path: $name is missing"
        }
    }
    dict create rise [dict get $result delay_rise_ps] fall [dict get $result delay_fall_ps]
}

# RATIO
# ss_cold over ss_hot for each input edge. The margin takes the larger.
proc cell_ratio::ratio {hot cold} {
    set rise [expr {double([dict get $cold rise]) / [dict get $hot rise]}]
    set fall [expr {double([dict get $cold fall]) / [dict get $hot fall]}]
    dict create rise $rise fall $fall worst [expr {max($rise, $fall)}]
}

proc cell_ratio::report {hot cold} {
    set lines {}
    foreach name {ss_hot ss_cold} delays [list $hot $cold] {
        lappend lines [format "%s: chain delay %.1f ps for a rising input, %.1f ps for a falling one" \
            $name [dict get $delays rise] [dict get $delays fall]]
    }
    set result [ratio $hot $cold]
    lappend lines [format "ss_cold / ss_hot: %.4f rising, %.4f falling" [dict get $result rise] [dict get $result fall]]
    if {[dict get $result worst] < 1} {
        lappend lines "ss_cold is faster than ss_hot for both edges, so the ratio is below 1"
    }
    lappend lines [format "ratio = %.4f" [dict get $result worst]]
    join $lines \n
}
