package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. layout rules.tcl]
source [file join $here gdswrite.tcl]
set cases [file join $here .. cases rules]
set scratch [makeDirectory rules_scratch]

proc violations {name} {
    set layout [file join $::scratch $name.gds]
    gdswrite::convert [file join $::cases $name.txt] $layout
    rules::check $layout
}

proc counted {names} {
    lmap name $names {llength [violations $name]}
}

# LU.B
test rules-1 {a tie 19.95 um from the far edge passes, on either side} -body {
    counted {lu_inside_right lu_inside_left}
} -result {0 0}

test rules-2 {a tie 20.05 um from the far edge fails, on either side} -body {
    list [violations lu_outside_right] [violations lu_outside_left]
} -match glob -result {{{LU.b: N+ Activ at (0.000, 0.000) is 20.050 um*}} {{LU.b: N+ Activ at (21.000, 0.000) is 20.050 um*}}}

test rules-3 {the middle of a strip between two ties is found} -body {
    list [counted {lu_strip_inside}] [violations lu_strip_outside]
} -match glob -result {0 {{LU.b: N+ Activ at (22.000, 0.000) is 22.000 um*}}}

test rules-4 {N+ Activ inside NWell is not judged} -body {
    counted {lu_in_well}
} -result 0

# WIDE METAL
test rules-5 {Metal1 0.21 um beside a wide line fails and 0.23 um passes, in both orders} -body {
    counted {m1_outside_right m1_outside_left m1_outside_below m1_inside_right m1_inside_left}
} -result {1 1 1 0 0}

test rules-6 {a run of 0.9 um and a line of exactly 0.3 um are outside the rule, 0.31 um is inside} -body {
    counted {m1_short_run m1_width_at_limit m1_width_above}
} -result {0 0 1}

test rules-7 {the notch of one wide polygon is measured} -body {
    violations m1_u_notch
} -match glob -result {{metal1 wide spacing: 0.210 um beside a 0.500 um wide line over a 3.000 um run*}}

test rules-8 {Metal2 and Metal5 take 0.24 um beside a line wider than 0.39 um} -body {
    counted {m2_outside m2_inside m5_outside}
} -result {1 0 1}

test rules-9 {0.6 um beside a line over 10 um wide on a run over 10 um} -body {
    list [violations m3_wide_outside] [counted {m3_wide_inside}]
} -match glob -result {{{metal3 wide spacing: 0.550 um*at least 0.60 um)}} 0}

test rules-10 {TopMetal2 takes 5 um beside a line over 5 um wide on a run over 50 um} -body {
    counted {tm2_outside tm2_inside}
} -result {1 0}

test rules-11 {a cell placed turned and mirrored is flattened where it lies} -body {
    violations m1_hierarchy
} -match glob -result {{metal1 wide spacing: 0.210 um beside a 0.500 um wide line over a 6.000 um run at (7.000, 10.500)*}}

# INPUTS THAT CANNOT BE CHECKED
test rules-12 {a layout with no Activ is refused} -body {
    violations no_activ
} -returnCodes error -match glob -result {*has no Activ*}

test rules-13 {a missing layout is refused} -body {
    rules::check [file join $scratch absent.gds]
} -returnCodes error -match glob -result {*is missing}

test rules-14 {a cut-off layout is refused} -body {
    set whole [file join $scratch m2_outside.gds]
    gdswrite::convert [file join $cases m2_outside.txt] $whole
    set handle [open $whole rb]
    set data [read $handle]
    close $handle
    set cut [file join $scratch cut.gds]
    set handle [open $cut wb]
    puts -nonewline $handle [string range $data 0 end-40]
    close $handle
    rules::check $cut
} -returnCodes error -match glob -result {*cut off*}

test rules-15 {a reference to a missing cell is refused} -body {
    set case [file join $scratch dangling.txt]
    set handle [open $case w]
    puts $handle "cell top\nrect 1/0 0 0 1 1\nrect 8/0 0 0 1 1\nref absent 0 0"
    close $handle
    gdswrite::convert $case [file join $scratch dangling.gds]
    rules::check [file join $scratch dangling.gds]
} -returnCodes error -match glob -result {*missing cell absent}

cleanupTests
