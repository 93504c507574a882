# Usage: tclsh layout/rules.tcl LAYOUT.gds [TOPCELL]

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval rules {
    # SG13G2 drawing layers, layer/datatype
    variable layers {
        activ 1/0 psd 14/0 nwell 31/0
        metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 topmetal2 134/0
    }

    # LU.b: every point of N+ Activ outside NWell within this distance of a substrate tie, in um
    variable tie_reach 20.0

    # Points of an N+ piece that no single tie covers whole are tested on a grid of this pitch,
    # so a miss shorter than about 0.07 um can go unseen.
    variable sample_pitch 0.1

    # Wide-metal spacing: layers, width above, run above, least space (um)
    variable spacing {
        {metal1 0.3 1.0 0.22} {metal1 10.0 10.0 0.6}
        {metal2 0.39 1.0 0.24} {metal2 10.0 10.0 0.6}
        {metal3 0.39 1.0 0.24} {metal3 10.0 10.0 0.6}
        {metal4 0.39 1.0 0.24} {metal4 10.0 10.0 0.6}
        {metal5 0.39 1.0 0.24} {metal5 10.0 10.0 0.6}
        {topmetal2 5.0 50.0 5.0}
    }
}

# GRID
# The coordinates of all shapes split the plane into cells; each cell holds a
# bit for each layer that covers it. A grid is a dict: xs, ys, cells (i,j -> bits).
proc rules::grid {rectangle_sets} {
    set xs {}
    set ys {}
    foreach set $rectangle_sets {
        foreach rectangle $set {
            lassign $rectangle x0 y0 x1 y1
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xindex [dict create]
    set yindex [dict create]
    set i 0
    foreach x $xs { dict set xindex $x $i; incr i }
    set j 0
    foreach y $ys { dict set yindex $y $j; incr j }

    set cells [dict create]
    set bit 1
    foreach set $rectangle_sets {
        foreach rectangle $set {
            lassign $rectangle x0 y0 x1 y1
            for {set i [dict get $xindex $x0]} {$i < [dict get $xindex $x1]} {incr i} {
                for {set j [dict get $yindex $y0]} {$j < [dict get $yindex $y1]} {incr j} {
                    set key $i,$j
                    dict set cells $key [expr {([dict exists $cells $key] ? [dict get $cells $key] : 0) | $bit}]
                }
            }
        }
        set bit [expr {$bit << 1}]
    }
    dict create xs $xs ys $ys cells $cells
}

# Cells whose bits satisfy an expression in 'bits', merged into horizontal runs.
proc rules::select {grid test} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set cells [dict get $grid cells]
    set found {}
    for {set j 0} {$j + 1 < [llength $ys]} {incr j} {
        set start -1
        for {set i 0} {$i < [llength $xs]} {incr i} {
            set bits [expr {[dict exists $cells $i,$j] ? [dict get $cells $i,$j] : 0}]
            set inside [expr {$i + 1 < [llength $xs] && [expr $test]}]
            if {$inside && $start < 0} {
                set start $i
            } elseif {!$inside && $start >= 0} {
                lappend found [list [lindex $xs $start] [lindex $ys $j] [lindex $xs $i] [lindex $ys [expr {$j + 1}]]]
                set start -1
            }
        }
    }
    return $found
}

# LAYOUT
# Rectangles of every layer the rules read, in database units, and the unit in um.
proc rules::load {path {top {}}} {
    variable layers
    set library [gds::library $path]
    set shapes [gds::flatten $library $top]
    set result [dict create dbu [dict get $library dbu]]
    dict for {name key} $layers {
        set rectangles {}
        if {[dict exists $shapes $key]} {
            foreach polygon [dict get $shapes $key] {
                lappend rectangles {*}[gds::rectangles $polygon]
            }
        }
        dict set result $name $rectangles
    }
    foreach name {activ metal1} {
        if {![llength [dict get $result $name]]} {
            error "layout $path has no [string totitle $name] ([dict get $layers $name]), so there is nothing to check"
        }
    }
    return $result
}

# LU.b
proc rules::distance {x y rectangle} {
    lassign $rectangle x0 y0 x1 y1
    set dx [expr {max($x0 - $x, 0, $x - $x1)}]
    set dy [expr {max($y0 - $y, 0, $y - $y1)}]
    expr {hypot($dx, $dy)}
}

proc rules::tie_distance {layout} {
    variable tie_reach
    variable sample_pitch
    set dbu [dict get $layout dbu]
    set grid [grid [list [dict get $layout activ] [dict get $layout psd] [dict get $layout nwell]]]
    set n_plus [select $grid {($bits & 1) && !($bits & 2) && !($bits & 4)}]
    set ties [select $grid {($bits & 1) && ($bits & 2) && !($bits & 4)}]
    set reach [expr {$tie_reach / $dbu}]
    set pitch [expr {$sample_pitch / $dbu}]

    set violations {}
    foreach piece $n_plus {
        lassign $piece x0 y0 x1 y1
        set covered 0
        foreach tie $ties {
            set far 0.0
            foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
                set far [expr {max($far, [distance $x $y $tie])}]
            }
            if {$far <= $reach} {
                set covered 1
                break
            }
        }
        if {$covered} {
            continue
        }
        set columns [expr {max(1, int(ceil(($x1 - $x0) / $pitch)))}]
        set rows [expr {max(1, int(ceil(($y1 - $y0) / $pitch)))}]
        set worst -1.0
        for {set i 0} {$i <= $columns} {incr i} {
            set x [expr {$x0 + ($x1 - $x0) * double($i) / $columns}]
            for {set j 0} {$j <= $rows} {incr j} {
                set y [expr {$y0 + ($y1 - $y0) * double($j) / $rows}]
                set near Inf
                foreach tie $ties {
                    set near [expr {min($near, [distance $x $y $tie])}]
                }
                if {$near > $reach && $near > $worst} {
                    set worst $near
                    set at [list $x $y]
                }
            }
        }
        if {$worst > 0} {
            lassign $at x y
            set far [expr {$worst == Inf ? "no tie" : [format "%.3f um" [expr {$worst * $dbu}]]}]
            lappend violations [format "LU.b: N+ Activ at (%.3f, %.3f) is %s from a substrate tie (at most %.1f um)" \
                [expr {$x * $dbu}] [expr {$y * $dbu}] $far $tie_reach]
        }
    }
    return $violations
}

# WIDE-METAL SPACING
# Candidate lines are the largest rectangles grown from every metal cell, first
# along its row and then across, and the same the other way round, which finds
# each straight piece of a Manhattan wire. A pair of candidates that do not touch
# is measured across the empty strip between them; the run is the longest stretch
# of that strip with no metal in it.
proc rules::pieces {grid} {
    set cells [dict get $grid cells]
    set found [dict create]
    dict for {key bits} $cells {
        lassign [split $key ,] i j
        foreach order {rows columns} {
            if {$order eq "rows"} {
                lassign [run $cells $i $j 1 0] left right
                lassign [band $cells $left $right $j 0] bottom top
                dict set found [list $left $bottom $right $top] 1
            } else {
                lassign [run $cells $i $j 0 1] bottom top
                lassign [band $cells $bottom $top $i 1] left right
                dict set found [list $left $bottom $right $top] 1
            }
        }
    }
    return [dict keys $found]
}

# Extent of filled cells from (i, j) along one axis, as first and last index.
proc rules::run {cells i j di dj} {
    set first [expr {$di ? $i : $j}]
    set last $first
    while {[dict exists $cells [expr {$di ? $first - 1 : $i}],[expr {$di ? $j : $first - 1}]]} {
        incr first -1
    }
    while {[dict exists $cells [expr {$di ? $last + 1 : $i}],[expr {$di ? $j : $last + 1}]]} {
        incr last
    }
    list $first $last
}

# Extent across a run from first to last along the other axis while every cell is filled.
proc rules::band {cells first last at across} {
    set low $at
    set high $at
    foreach direction {-1 1} {
        set edge $at
        while 1 {
            set next [expr {$edge + $direction}]
            set whole 1
            for {set k $first} {$k <= $last} {incr k} {
                set key [expr {$across ? "$next,$k" : "$k,$next"}]
                if {![dict exists $cells $key]} {
                    set whole 0
                    break
                }
            }
            if {!$whole} {
                break
            }
            set edge $next
        }
        if {$direction < 0} {
            set low $edge
        } else {
            set high $edge
        }
    }
    list $low $high
}

# Longest stretch, along the axis 'along', of the strip between index gaps
# [gap_first, gap_last] across and [first, last] along with no metal cell.
proc rules::empty_run {grid gap_first gap_last first last along} {
    set cells [dict get $grid cells]
    set coordinates [dict get $grid [expr {$along eq "y" ? "ys" : "xs"}]]
    set best 0
    set length 0
    for {set k $first} {$k <= $last} {incr k} {
        set empty 1
        for {set g $gap_first} {$g <= $gap_last} {incr g} {
            set key [expr {$along eq "y" ? "$g,$k" : "$k,$g"}]
            if {[dict exists $cells $key]} {
                set empty 0
                break
            }
        }
        if {$empty} {
            incr length [expr {[lindex $coordinates [expr {$k + 1}]] - [lindex $coordinates $k]}]
            set best [expr {max($best, $length)}]
        } else {
            set length 0
        }
    }
    return $best
}

proc rules::wide_spacing {layout} {
    variable spacing
    set dbu [dict get $layout dbu]
    set violations {}
    foreach layer [lsort -unique [lmap rule $spacing {lindex $rule 0}]] {
        set rectangles [dict get $layout $layer]
        if {![llength $rectangles]} {
            continue
        }
        set grid [grid [list $rectangles]]
        set xs [dict get $grid xs]
        set ys [dict get $grid ys]
        set pieces [pieces $grid]
        foreach rule $spacing {
            lassign $rule name width_above run_above least
            if {$name ne $layer} {
                continue
            }
            foreach wide $pieces {
                lassign $wide a_left a_bottom a_right a_top
                set width [expr {min([lindex $xs [expr {$a_right + 1}]] - [lindex $xs $a_left], \
                    [lindex $ys [expr {$a_top + 1}]] - [lindex $ys $a_bottom])}]
                if {$width * $dbu <= $width_above + 1e-9} {
                    continue
                }
                foreach other $pieces {
                    lassign $other b_left b_bottom b_right b_top
                    foreach axis {x y} {
                        if {$axis eq "x"} {
                            set first [expr {max($a_bottom, $b_bottom)}]
                            set last [expr {min($a_top, $b_top)}]
                            if {$b_left > $a_right} {
                                set gap [list [expr {$a_right + 1}] [expr {$b_left - 1}]]
                            } elseif {$a_left > $b_right} {
                                set gap [list [expr {$b_right + 1}] [expr {$a_left - 1}]]
                            } else {
                                continue
                            }
                            set coordinates $xs
                            set along y
                        } else {
                            set first [expr {max($a_left, $b_left)}]
                            set last [expr {min($a_right, $b_right)}]
                            if {$b_bottom > $a_top} {
                                set gap [list [expr {$a_top + 1}] [expr {$b_bottom - 1}]]
                            } elseif {$a_bottom > $b_top} {
                                set gap [list [expr {$b_top + 1}] [expr {$a_bottom - 1}]]
                            } else {
                                continue
                            }
                            set coordinates $ys
                            set along x
                        }
                        if {$first > $last} {
                            continue
                        }
                        lassign $gap gap_first gap_last
                        if {$gap_first > $gap_last} {
                            continue
                        }
                        set space [expr {([lindex $coordinates [expr {$gap_last + 1}]] - [lindex $coordinates $gap_first]) * $dbu}]
                        if {$space >= $least - 1e-9} {
                            continue
                        }
                        set run [expr {[empty_run $grid $gap_first $gap_last $first $last $along] * $dbu}]
                        if {$run > $run_above + 1e-9} {
                            if {$axis eq "x"} {
                                set at [list [lindex $xs $gap_first] [lindex $ys $first]]
                            } else {
                                set at [list [lindex $xs $first] [lindex $ys $gap_first]]
                            }
                            lappend violations [format "%s wide spacing: %.3f um beside a %.3f um wide line over a %.3f um run at (%.3f, %.3f) (at least %.2f um)" \
                                $layer $space [expr {$width * $dbu}] $run \
                                [expr {[lindex $at 0] * $dbu}] [expr {[lindex $at 1] * $dbu}] $least]
                        }
                    }
                }
            }
        }
    }
    return [lsort -unique $violations]
}

proc rules::check {path {top {}}} {
    set layout [load $path $top]
    concat [tie_distance $layout] [wide_spacing $layout]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh layout/rules.tcl LAYOUT.gds \[TOPCELL\]"
        exit 2
    }
    if {[catch {rules::check {*}$argv} violations]} {
        puts stderr "rules: $violations"
        exit 1
    }
    foreach line $violations {
        puts $line
    }
    puts "rules: [llength $violations] violations in [lindex $argv 0]"
    exit [expr {[llength $violations] > 0}]
}
