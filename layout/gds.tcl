namespace eval gds {
    variable names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR
        0x06 STRNAME 0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0A SREF 0x0B AREF
        0x0C TEXT 0x0D LAYER 0x0E DATATYPE 0x0F WIDTH 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x16 TEXTTYPE 0x17 PRESENTATION 0x19 STRING
        0x1A STRANS 0x1B MAG 0x1C ANGLE 0x21 PATHTYPE 0x2D BOX 0x2E BOXTYPE
    }
}

# EIGHT-BYTE REAL
# Excess-64, base-16 exponent and a 56-bit fraction.
proc gds::real8 {bytes} {
    binary scan $bytes cu1cu7 first fraction
    set value 0.0
    foreach byte [lreverse $fraction] {
        set value [expr {($value + $byte) / 256.0}]
    }
    set exponent [expr {($first & 0x7f) - 64}]
    set value [expr {$value * pow(16.0, $exponent)}]
    expr {$first & 0x80 ? -$value : $value}
}

# RECORDS
# A list of {type payload} pairs; a truncated or unknown stream is an error.
proc gds::records {path} {
    variable names
    if {![file readable $path]} {
        error "layout $path is missing"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set found {}
    set offset 0
    set size [string length $data]
    while {$offset < $size} {
        if {$offset + 4 > $size || ![binary scan $data @${offset}Sucu1 length type]} {
            error "layout $path is cut off at byte $offset"
        }
        if {$length < 4 || $offset + $length > $size} {
            error "layout $path is cut off in a record of length $length at byte $offset"
        }
        set key [format 0x%02X $type]
        set name [expr {[dict exists $names $key] ? [dict get $names $key] : $key}]
        lappend found $name [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        if {$name eq "ENDLIB"} {
            break
        }
    }
    if {$name ne "ENDLIB"} {
        error "layout $path has no ENDLIB record"
    }
    return $found
}

proc gds::integers {payload bits} {
    set count [expr {[string length $payload] * 8 / $bits}]
    binary scan $payload [expr {$bits == 16 ? "S" : "I"}]$count values
    return $values
}

proc gds::text {payload} {
    string trimright $payload "\0"
}

# LIBRARY
# Returns a dict: dbu (um per database unit) and cells, each a list of
# elements {kind boundary|sref|aref layer L datatype D points {...}} or
# {kind sref name N points {x y} reflect 0|1 angle A magnification M}.
proc gds::library {path} {
    set library [dict create dbu {} cells {}]
    set cell {}
    set element {}
    foreach {name payload} [records $path] {
        switch -- $name {
            UNITS {
                set metres [real8 [string range $payload 8 15]]
                dict set library dbu [expr {$metres / 1e-6}]
            }
            STRNAME {
                set cell [text $payload]
                dict set library cells $cell {}
            }
            BOUNDARY - BOX {
                set element [dict create kind boundary]
            }
            PATH {
                set element [dict create kind path width 0 pathtype 0]
            }
            SREF {
                set element [dict create kind sref reflect 0 angle 0.0 magnification 1.0]
            }
            AREF {
                set element [dict create kind aref reflect 0 angle 0.0 magnification 1.0]
            }
            TEXT {
                set element [dict create kind text]
            }
            LAYER {
                dict set element layer [integers $payload 16]
            }
            DATATYPE - BOXTYPE {
                dict set element datatype [integers $payload 16]
            }
            WIDTH {
                dict set element width [integers $payload 32]
            }
            PATHTYPE {
                dict set element pathtype [integers $payload 16]
            }
            SNAME {
                dict set element name [text $payload]
            }
            STRANS {
                binary scan $payload Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
                if {$flags & 0x0006} {
                    error "layout $path uses absolute magnification or angle, which is not supported"
                }
            }
            MAG {
                dict set element magnification [real8 $payload]
            }
            ANGLE {
                dict set element angle [real8 $payload]
            }
            COLROW {
                dict set element colrow [integers $payload 16]
            }
            XY {
                dict set element points [integers $payload 32]
            }
            ENDEL {
                if {$cell eq ""} {
                    error "layout $path has an element outside a cell"
                }
                if {[dict get $element kind] ne "text"} {
                    dict with library {
                        dict lappend cells $cell $element
                    }
                }
                set element {}
            }
            ENDSTR {
                set cell {}
            }
        }
    }
    if {[dict get $library dbu] eq ""} {
        error "layout $path has no UNITS record"
    }
    return $library
}

# TRANSFORMS
# A transform is {reflect angle magnification dx dy}: reflect about x, scale,
# rotate counter-clockwise, then move, as GDSII defines a reference.
proc gds::apply {transform x y} {
    lassign $transform reflect angle magnification dx dy
    if {$reflect} {
        set y [expr {-$y}]
    }
    set x [expr {$x * $magnification}]
    set y [expr {$y * $magnification}]
    switch -- $angle {
        0 { set point [list $x $y] }
        90 { set point [list [expr {-$y}] $x] }
        180 { set point [list [expr {-$x}] [expr {-$y}]] }
        270 { set point [list $y [expr {-$x}]] }
    }
    lassign $point x y
    list [expr {round($x + $dx)}] [expr {round($y + $dy)}]
}

proc gds::compose {outer inner} {
    lassign $inner reflect angle magnification dx dy
    lassign [apply $outer $dx $dy] x y
    lassign $outer outer_reflect outer_angle outer_magnification
    set turn [expr {$outer_reflect ? -$angle : $angle}]
    set angle [expr {round(fmod($outer_angle + $turn + 720.0, 360.0))}]
    list [expr {$outer_reflect ^ $reflect}] $angle [expr {$outer_magnification * $magnification}] $x $y
}

proc gds::reference {element} {
    set angle [expr {round([dict get $element angle])}]
    if {abs([dict get $element angle] - $angle) > 1e-9 || $angle % 90} {
        error "a reference to [dict get $element name] is turned by [dict get $element angle] degrees"
    }
    set angle [expr {($angle % 360 + 360) % 360}]
    lassign [dict get $element points] dx dy
    list [dict get $element reflect] $angle [dict get $element magnification] $dx $dy
}

# FLATTEN
# Returns a dict layer/datatype -> list of polygons (flat point lists).
proc gds::flatten {library {top {}}} {
    set cells [dict get $library cells]
    if {$top eq ""} {
        set used {}
        dict for {name elements} $cells {
            foreach element $elements {
                if {[dict get $element kind] in {sref aref}} {
                    dict set used [dict get $element name] 1
                }
            }
        }
        set tops [lmap name [dict keys $cells] {expr {[dict exists $used $name] ? [continue] : $name}}]
        if {[llength $tops] != 1} {
            error "layout has [llength $tops] top cells ([join $tops {, }]): name one"
        }
        set top [lindex $tops 0]
    }
    if {![dict exists $cells $top]} {
        error "layout has no cell $top"
    }
    set shapes [dict create]
    flatten_cell $cells $top {0 0 1.0 0 0} shapes 0
    return $shapes
}

proc gds::flatten_cell {cells name transform shapesName depth} {
    upvar 1 $shapesName shapes
    if {$depth > 64} {
        error "layout references nest deeper than 64 levels at $name"
    }
    if {![dict exists $cells $name]} {
        error "layout references the missing cell $name"
    }
    foreach element [dict get $cells $name] {
        switch -- [dict get $element kind] {
            boundary {
                set points {}
                foreach {x y} [dict get $element points] {
                    lappend points {*}[apply $transform $x $y]
                }
                dict lappend shapes [dict get $element layer]/[dict get $element datatype] $points
            }
            path {
                foreach polygon [path_polygons $element] {
                    set points {}
                    foreach {x y} $polygon {
                        lappend points {*}[apply $transform $x $y]
                    }
                    dict lappend shapes [dict get $element layer]/[dict get $element datatype] $points
                }
            }
            sref {
                flatten_cell $cells [dict get $element name] [compose $transform [reference $element]] shapes [expr {$depth + 1}]
            }
            aref {
                lassign [dict get $element colrow] columns rows
                lassign [dict get $element points] x0 y0 xc yc xr yr
                set base [reference $element]
                for {set row 0} {$row < $rows} {incr row} {
                    for {set column 0} {$column < $columns} {incr column} {
                        set dx [expr {$x0 + (($xc - $x0) * $column) / $columns + (($xr - $x0) * $row) / $rows}]
                        set dy [expr {$y0 + (($yc - $y0) * $column) / $columns + (($yr - $y0) * $row) / $rows}]
                        set placed [lreplace $base 3 4 $dx $dy]
                        flatten_cell $cells [dict get $element name] [compose $transform $placed] shapes [expr {$depth + 1}]
                    }
                }
            }
        }
    }
}

# A Manhattan path as one rectangle a segment; flush (0) or extended (2) ends.
proc gds::path_polygons {element} {
    set half [expr {abs([dict get $element width]) / 2}]
    set type [dict get $element pathtype]
    if {$type ni {0 2}} {
        error "a path of type $type on layer [dict get $element layer] is not supported"
    }
    set extend [expr {$type == 2 ? $half : 0}]
    set polygons {}
    set points [dict get $element points]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "a path on layer [dict get $element layer] is not Manhattan"
        }
        set x0 [expr {min($xa, $xb) - ($ya == $yb ? $extend : $half)}]
        set x1 [expr {max($xa, $xb) + ($ya == $yb ? $extend : $half)}]
        set y0 [expr {min($ya, $yb) - ($xa == $xb ? $extend : $half)}]
        set y1 [expr {max($ya, $yb) + ($xa == $xb ? $extend : $half)}]
        lappend polygons [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]
    }
    return $polygons
}

# RECTANGLES
# Splits a Manhattan polygon into horizontal slabs {x0 y0 x1 y1}.
proc gds::rectangles {points} {
    set edges {}
    set ys {}
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$xa != $xb && $ya != $yb} {
            error "a polygon edge from ($xa, $ya) to ($xb, $yb) is not Manhattan"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend ys $ya
    }
    set ys [lsort -integer -unique $ys]
    set found {}
    for {set k 0} {$k + 1 < [llength $ys]} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys [expr {$k + 1}]]
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend crossings $x
            }
        }
        set crossings [lsort -integer $crossings]
        foreach {left right} $crossings {
            if {$right ne "" && $right > $left} {
                lappend found [list $left $low $right $high]
            }
        }
    }
    return $found
}
