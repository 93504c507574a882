namespace eval search {
    variable split_share 0.6   ;# |OUTP - OUTN| / VDD that counts as a decision
    variable step_share 0.05   ;# the same for a search step, which may still be regenerating
    variable window 10e-6      ;# a step below step_share must lie this close to the trip point, in V
    variable check_step 0.5e-3 ;# the checks sit this far either side of the trip point, in V
}

# READ A SEARCH RECORD
# Lines written by the deck's control script:
#   supply VDD
#   range LOW HIGH
#   step N VIN OUTP OUTN
#   check VIN OUTP OUTN
proc search::read {path} {
    if {![file readable $path]} {
        error "search record $path is missing"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set record [dict create supply {} range {} steps {} checks {}]
    set number 0
    foreach line [split [string trim $text] "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        set values [lrange $words 1 end]
        set counts {supply 1 range 2 step 4 check 3}
        if {![dict exists $counts $kind] || [llength $values] != [dict get $counts $kind]} {
            error "search record line $number is not understood: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "search record line $number holds '$value'"
            }
        }
        switch -- $kind {
            supply { dict set record supply [lindex $values 0] }
            range { dict set record range $values }
            step { dict lappend record steps [lrange $values 1 end] }
            check { dict lappend record checks $values }
        }
    }
    foreach part {supply range steps} {
        if {[dict get $record $part] eq ""} {
            error "search record $path has no $part"
        }
    }
    return $record
}

# DECISION OF ONE STEP
# 1 for OUTP high, 0 for OUTN high; an error where the outputs never split.
proc search::decision {supply outp outn where {share {}}} {
    variable split_share
    if {$share eq ""} {
        set share $split_share
    }
    if {abs($outp - $outn) < $share * $supply} {
        error [format "decision edge missing at %s (OUTP %.3f V, OUTN %.3f V)" $where $outp $outn]
    }
    return [expr {$outp > $outn}]
}

# SUCCESSIVE APPROXIMATION
# Replays the steps from the range, so that a record whose inputs do not follow
# its own decisions is refused, and returns the trip point they end on.
proc search::replay {record} {
    variable step_share
    variable window
    set slow {}
    set supply [dict get $record supply]
    lassign [dict get $record range] low high
    set bottom $low
    set top $high
    set number 0
    foreach step [dict get $record steps] {
        incr number
        lassign $step input outp outn
        set middle [expr {($low + $high) / 2.0}]
        if {abs($input - $middle) > 1e-7 + 1e-6 * abs($middle)} {
            error [format "step %d applied %.6g V where the search needs %.6g V" $number $input $middle]
        }
        # A step that lands within a microvolt or so of the trip point is still
        # regenerating at the read. It counts by the side it is moving to,
        # because regeneration does not reverse, but only if it lies within the
        # window of the trip point that the search ends on. Outputs that have not
        # moved apart at all are refused.
        if {abs($outp - $outn) < $step_share * $supply} {
            if {$outp == $outn} {
                decision $supply $outp $outn "step $number"
            }
            lappend slow $number $input $outp $outn
        }
        if {$outp > $outn} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set trip [expr {($low + $high) / 2.0}]
    foreach {number input outp outn} $slow {
        if {abs($input - $trip) > $window} {
            decision $supply $outp $outn "step $number"
        }
    }

    # A trip point outside the range converges on one end of it.
    set resolution [expr {$high - $low}]
    if {$trip - $bottom < 2 * $resolution || $top - $trip < 2 * $resolution} {
        error [format "trip point %+.3f mV is at the end of the search range" [expr {1000 * $trip}]]
    }
    return $trip
}

# TRIP POINT
# The replayed trip point, then a check that inputs a little above and below it
# decide each way and repeat.
proc search::trip {record} {
    variable check_step
    set supply [dict get $record supply]
    set trip [replay $record]

    set seen {}
    set number 0
    foreach check [dict get $record checks] {
        incr number
        lassign $check input outp outn
        set above [expr {$input > $trip}]
        if {abs(abs($input - $trip) - $check_step) > 1e-6} {
            error [format "check %d applied %.6g V, not %.3g V from the trip point" $number $input $check_step]
        }
        set decided [decision $supply $outp $outn "check $number"]
        if {$decided != $above} {
            error [format "check %d at %+.3f mV from the trip point decided the other way" $number [expr {1000 * ($input - $trip)}]]
        }
        dict lappend seen $above $decided
    }
    if {[dict size $seen] != 2 || [llength [dict get $seen 0]] < 2 || [llength [dict get $seen 1]] < 2} {
        error "search record holds no repeated check on each side of the trip point"
    }
    return $trip
}
