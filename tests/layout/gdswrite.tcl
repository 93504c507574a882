# GDSII WRITER FOR RULE CASES
# A case file holds one shape a line, in um:
#   cell NAME                      starts a cell (the first is the top)
#   rect LAYER/DATATYPE x0 y0 x1 y1
#   ref NAME x y [angle [reflect]]
# Blank lines and lines starting with # are skipped; anything else is an error.
namespace eval gdswrite {
    variable dbu 0.001
}

proc gdswrite::record {type datatype {payload ""}} {
    return "[binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload"
}

proc gdswrite::string_record {type text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    record $type 6 $text
}

# Excess-64 base-16 real of eight bytes.
proc gdswrite::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set bytes [list [expr {$sign | $exponent}]]
    for {set i 0} {$i < 7} {incr i} {
        set value [expr {$value * 256.0}]
        set byte [expr {int($value)}]
        lappend bytes $byte
        set value [expr {$value - $byte}]
    }
    binary format cu8 $bytes
}

proc gdswrite::units {value} {
    variable dbu
    expr {round($value / $dbu)}
}

proc gdswrite::convert {case_path gds_path} {
    variable dbu
    set handle [open $case_path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set cells {}
    set body {}
    set cell {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match #* [lindex $words 0]]} {
            continue
        }
        switch -- [lindex $words 0] {
            cell {
                set cell [lindex $words 1]
                lappend cells $cell
                dict set body $cell ""
            }
            rect {
                lassign $words - key x0 y0 x1 y1
                lassign [split $key /] layer datatype
                set points [lmap value [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {units $value}]
                dict append body $cell [record 0x08 0][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S $datatype]][record 0x10 3 [binary format I* $points]][record 0x11 0]
            }
            ref {
                lassign $words - name x y angle reflect
                set element [record 0x0A 0][string_record 0x12 $name]
                if {$reflect ne "" || $angle ne ""} {
                    append element [record 0x1A 1 [binary format S [expr {$reflect eq "reflect" ? 0x8000 : 0}]]]
                    append element [record 0x1C 5 [real8 [expr {$angle eq "" ? 0 : $angle}]]]
                }
                append element [record 0x10 3 [binary format I2 [list [units $x] [units $y]]]][record 0x11 0]
                dict append body $cell $element
            }
            default {
                error "$case_path line $number is not understood: $line"
            }
        }
        if {$cell eq ""} {
            error "$case_path line $number comes before any cell"
        }
    }

    set stream [record 0x00 2 [binary format S 600]]
    append stream [record 0x01 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append stream [string_record 0x02 cases]
    append stream [record 0x03 5 [real8 $dbu][real8 [expr {$dbu * 1e-6}]]]
    foreach cell $cells {
        append stream [record 0x05 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        append stream [string_record 0x06 $cell]
        append stream [dict get $body $cell]
        append stream [record 0x07 0]
    }
    append stream [record 0x04 0]
    set handle [open $gds_path wb]
    puts -nonewline $handle $stream
    close $handle
}
