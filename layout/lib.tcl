# Row placement and channel routing of a hand-written SPICE subcircuit in Magic, from the kit's
# device generators. A block script calls layout::build with its placement.

namespace eval layout {
    # ROW AND CHANNEL GEOMETRY (um)
    variable rail 0.6           ;# width of the VDD and VSS rails on Metal1
    variable tie_gap 0.5        ;# rail tie to the nearest gate (pSD.i, pSD.j need 0.3)
    variable wire 0.2           ;# Metal1 to Metal3 wire width
    variable via 0.2            ;# via1 and via2 with their least metal
    variable riser_gap 0.25     ;# riser beyond a source or drain contact
    variable column_gap 0.35    ;# free space between columns
    variable track_pitch 0.55   ;# Metal3 tracks, so risers of two nets meeting end to end keep 0.21 um
    variable channel_margin 0.6 ;# gate via to the first track, either side
    variable well_margin 0.6    ;# NWell beyond the PMOS row
    variable grid 0.005
}

# NETLIST
# Devices of one subcircuit: name -> {model drain gate source bulk w l ng}, and its ports.
proc layout::netlist {path subckt} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set inside 0
    set devices [dict create]
    set ports {}
    foreach line [split $text "\n"] {
        regsub {\$.*} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {[string index $first 0] ne "x" || [llength $words] < 6} {
            error "$path: $subckt holds a line that is no device: $line"
        }
        lassign $words name drain gate source bulk model
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            error "$path: $name is a $model, which the row builder does not draw"
        }
        set values [dict create ng 1]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set values $key [number $value]
        }
        dict set devices $name [list $model $drain $gate $source $bulk \
            [dict get $values w] [dict get $values l] [expr {int([dict get $values ng])}]]
    }
    if {!$inside} {
        error "$path holds no subcircuit $subckt"
    }
    dict create ports $ports devices $devices
}

proc layout::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> value unit]} {
        if {$unit eq ""} {
            return $value
        }
        # sizes are given in um
        return [expr {$value * [dict get $scale $unit] / 1e-6}]
    }
    error "size '$text' is not understood"
}

proc layout::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

proc layout::paint_box {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# DEVICE CELLS
# One generated cell a size, with its pins read back from the cell's labels.
proc layout::device {model w l top} {
    variable devices_made
    set key [list $model $w $l]
    if {[info exists devices_made($key)]} {
        return $devices_made($key)
    }
    set nmos [expr {$model eq "sg13_lv_nmos"}]
    set name [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 \
        topc $nmos botc [expr {!$nmos}] viasrc 0 viadrn 0 viagate 0 guard 0]
    load $name
    set pins [dict create name $name]
    foreach pin {D S G} {
        findlabel $pin
        lassign [box values] x y
        dict set pins $pin [list $x $y]
    }
    load $top
    set devices_made($key) $pins
    return $pins
}

# BUILD
# columns: a list of {pmos_unit nmos_unit}; a unit is an instance name, NAME/K for
# finger K of a device with ng > 1, or - for none. A trailing ' flip' on a unit
# mirrors it, so its drain and source change sides.
proc layout::build {top spice columns} {
    variable rail
    variable tie_gap
    variable wire
    variable via
    variable riser_gap
    variable column_gap
    variable track_pitch
    variable channel_margin
    variable well_margin

    set netlist [netlist $spice $top]
    set devices [dict get $netlist devices]
    set ports [dict get $netlist ports]
    foreach rail_net {VDD VSS} {
        if {$rail_net ni $ports} {
            error "$top has no $rail_net port"
        }
    }

    # units placed against units in the netlist
    set placed [dict create]
    foreach column $columns {
        foreach unit $column row {pmos nmos} {
            if {$unit eq "-"} {
                continue
            }
            set name [lindex $unit 0]
            set base [lindex [split $name /] 0]
            if {![dict exists $devices $base]} {
                error "column unit $name is not a device of $top"
            }
            lassign [dict get $devices $base] model drain gate source bulk w l ng
            if {$model ne "sg13_lv_$row"} {
                error "$name is a $model placed in the $row row"
            }
            if {$row eq "pmos" && $bulk ne "VDD" || $row eq "nmos" && $bulk ne "VSS"} {
                error "$name has its bulk on $bulk"
            }
            if {[dict exists $placed $name]} {
                error "$name is placed twice"
            }
            dict set placed $name 1
        }
    }
    dict for {name value} $devices {
        set ng [lindex $value 7]
        set units [list $name]
        if {$ng > 1} {
            set units {}
            for {set k 1} {$k <= $ng} {incr k} {
                lappend units $name/$k
            }
        }
        foreach unit $units {
            if {![dict exists $placed $unit]} {
                error "$unit is not placed"
            }
        }
    }

    # a cell left from an earlier run would be loaded and drawn over
    file delete $top.mag
    load $top
    box values 0 0 0 0

    # column positions and device cells
    set x 0.0
    set units {}
    foreach column $columns {
        set half 0.0
        set cells {}
        foreach unit $column row {pmos nmos} {
            if {$unit eq "-"} {
                lappend cells {}
                continue
            }
            lassign [dict get $devices [lindex [split [lindex $unit 0] /] 0]] model drain gate source bulk w l ng
            set pins [device $model [expr {$w / $ng}] $l $top]
            set reach [expr {abs([lindex [dict get $pins D] 0]) + $riser_gap}]
            set half [expr {max($half, $reach + $wire / 2 + $column_gap / 2)}]
            lappend cells [dict create unit $unit row $row pins $pins reach $reach \
                flip [expr {[lindex $unit 1] eq "flip"}] drain $drain gate $gate source $source w [expr {$w / $ng}]]
        }
        set x [expr {$x + $half}]
        foreach cell $cells {
            if {$cell ne ""} {
                dict set cell x [snap $x]
                lappend units $cell
            }
        }
        set x [expr {$x + $half}]
    }
    set width $x

    # NMOS row: diffusion bottoms on one line above the VSS rail and its tie
    set nmos_bottom [expr {$rail + $tie_gap}]
    set nmos_gate_top 0.0
    set pmos_gate_drop 0.0
    foreach cell $units {
        lassign [dict get $cell pins D] - pad_y
        lassign [dict get $cell pins G] - gate_y
        set w [dict get $cell w]
        if {[dict get $cell row] eq "nmos"} {
            set origin [expr {$nmos_bottom - ($pad_y - $w / 2)}]
            set nmos_gate_top [expr {max($nmos_gate_top, $origin + $gate_y)}]
        } else {
            set pmos_gate_drop [expr {max($pmos_gate_drop, ($pad_y - $w / 2) - $gate_y)}]
        }
    }
    set channel_bottom [expr {$nmos_gate_top + $channel_margin}]

    # NETS AND RISERS
    # A terminal on a rail goes to it on Metal1; every other terminal rises on
    # Metal2 to its net's track.
    set risers {}
    set placed_cells {}
    foreach cell $units {
        set x [dict get $cell x]
        set reach [dict get $cell reach]
        set left [expr {[dict get $cell flip] ? "source" : "drain"}]
        set right [expr {[dict get $cell flip] ? "drain" : "source"}]
        foreach side {left gate right} offset [list [expr {-$reach}] 0.0 $reach] {
            set net [dict get $cell [expr {$side eq "gate" ? "gate" : [set $side]}]]
            dict set cell net_$side $net
            if {$side ne "gate" && $net in {VDD VSS}} {
                if {$net ne [expr {[dict get $cell row] eq "pmos" ? "VDD" : "VSS"}]} {
                    error "[dict get $cell unit] reaches $net across the channel"
                }
                continue
            }
            lappend risers [list $net [expr {$x + $offset}] [dict get $cell row]]
        }
        lappend placed_cells $cell
    }

    # tracks: one a net, ordered so that no riser from the bottom crosses one from the top
    set nets [lsort -unique [lmap riser $risers {lindex $riser 0}]]
    foreach port $ports {
        if {$port ni {VDD VSS} && $port ni $nets} {
            error "port $port reaches no device terminal"
        }
    }
    set order [track_order $risers $nets]
    set track [dict create]
    set index 0
    foreach net $order {
        dict set track $net [expr {$channel_bottom + $index * $track_pitch}]
        incr index
    }
    set channel_top [expr {$channel_bottom + ([llength $order] - 1) * $track_pitch}]

    set pmos_bottom [expr {$channel_top + $channel_margin + $pmos_gate_drop}]
    set pmos_top 0.0
    foreach cell $placed_cells {
        if {[dict get $cell row] eq "pmos"} {
            set pmos_top [expr {max($pmos_top, $pmos_bottom + [dict get $cell w])}]
        }
    }
    set vdd_bottom [expr {$pmos_top + $tie_gap}]
    set height [expr {$vdd_bottom + $rail}]

    # DEVICES AND THEIR WIRES
    foreach cell $placed_cells {
        set pins [dict get $cell pins]
        lassign [dict get $pins D] pad_x pad_y
        lassign [dict get $pins G] - gate_y
        set w [dict get $cell w]
        set x [dict get $cell x]
        set nmos [expr {[dict get $cell row] eq "nmos"}]
        set bottom [expr {$nmos ? $nmos_bottom : $pmos_bottom}]
        set origin_y [snap [expr {$bottom - ($pad_y - $w / 2)}]]
        box values 0 0 0 0
        if {[dict get $cell flip]} {
            getcell [dict get $pins name] h child 0 0 parent ${x}um ${origin_y}um
        } else {
            getcell [dict get $pins name] child 0 0 parent ${x}um ${origin_y}um
        }
        identify [string map {/ _} [dict get $cell unit]]

        set diffusion_y [expr {$origin_y + $pad_y}]
        set gate_at [expr {$origin_y + $gate_y}]
        set reach [dict get $cell reach]
        foreach side {left right} sign {-1 1} {
            set net [dict get $cell net_$side]
            set end [expr {$x + $sign * $reach}]
            paint_box metal1 [expr {$x + $sign * abs($pad_x)}] [expr {$diffusion_y - $wire / 2}] \
                [expr {$end + $sign * $wire / 2}] [expr {$diffusion_y + $wire / 2}]
            if {$net in {VDD VSS}} {
                set rail_y [expr {$nmos ? $rail / 2 : $vdd_bottom + $rail / 2}]
                # from the contact out, so no notch is left between the contact and the link
                paint_box metal1 [expr {$x + $sign * abs($pad_x)}] $diffusion_y [expr {$end + $sign * $wire / 2}] $rail_y
            } else {
                via1 $end $diffusion_y
                paint_box metal2 [expr {$end - $wire / 2}] $diffusion_y [expr {$end + $wire / 2}] [dict get $track $net]
                via2 $end [dict get $track $net]
            }
        }

        # gate: a short Metal1 stub toward the channel, then via1 and the riser
        set toward [expr {$nmos ? 1 : -1}]
        set stub [expr {$gate_at + $toward * 0.3}]
        paint_box metal1 [expr {$x - 0.155}] [expr {$gate_at - $toward * 0.08}] [expr {$x + 0.155}] [expr {$stub + $toward * 0.105}]
        via1 $x $stub
        set net [dict get $cell net_gate]
        paint_box metal2 [expr {$x - $wire / 2}] $stub [expr {$x + $wire / 2}] [dict get $track $net]
        via2 $x [dict get $track $net]
    }

    # TRACKS AND PORT LABELS
    dict for {net y} $track {
        set xs [lmap riser $risers {expr {[lindex $riser 0] eq $net ? [lindex $riser 1] : [continue]}}]
        # at least 0.8 um long, for the Metal3 least area (M3.d)
        set from [expr {[tcl::mathfunc::min {*}$xs] - 0.155}]
        set to [expr {max([tcl::mathfunc::max {*}$xs] + 0.155, $from + 0.8)}]
        paint_box metal3 $from [expr {$y - $wire / 2}] $to [expr {$y + $wire / 2}]
        if {$net in $ports} {
            label_port $net metal3 $from $y
        }
    }

    # RAILS, TIES AND WELL
    foreach {net bottom diffusion contact} [list VSS 0.0 psubdiff psc VDD $vdd_bottom nsubdiff nsc] {
        paint_box metal1 0 $bottom $width [expr {$bottom + $rail}]
        paint_box $diffusion 0.2 [expr {$bottom + 0.1}] [expr {$width - 0.2}] [expr {$bottom + $rail - 0.1}]
        paint_box $contact 0.3 [expr {$bottom + 0.2}] [expr {$width - 0.3}] [expr {$bottom + $rail - 0.2}]
        label_port $net metal1 0.1 [expr {$bottom + $rail / 2}]
    }
    paint_box nwell [expr {-$well_margin}] [expr {$pmos_bottom - $well_margin - $pmos_gate_drop}] \
        [expr {$width + $well_margin}] [expr {$height + $well_margin}]

    select top cell
    return [list $width $height]
}

proc layout::via1 {x y} {
    variable via
    set half [expr {$via / 2}]
    patch metal1 $x $y x
    patch metal2 $x $y y
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::via2 {x y} {
    variable via
    set half [expr {$via / 2}]
    patch metal2 $x $y y
    patch metal3 $x $y x
    paint_box via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal around a 0.19 um cut: 0.01 um on every side and 0.06 um at the two ends
# that lie along the given axis.
proc layout::patch {layer x y along} {
    set long 0.155
    set short 0.105
    if {$along eq "x"} {
        paint_box $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
    } else {
        paint_box $layer [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
    }
}

proc layout::label_port {net layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make
}

# TRACK ORDER
# Risers from the NMOS row come up from below and those from the PMOS row come
# down from above. Where two nets rise within one riser pitch of each other, the
# bottom net's track must lie below the top net's, or the two Metal2 risers would
# overlap. The order is a topological sort of those constraints; a cycle means
# the placement must change.
proc layout::track_order {risers nets} {
    variable wire
    set pitch [expr {$wire + 0.21}]
    set below [dict create]
    foreach net $nets {
        dict set below $net {}
    }
    foreach low $risers {
        lassign $low low_net low_x low_row
        if {$low_row ne "nmos"} {
            continue
        }
        foreach high $risers {
            lassign $high high_net high_x high_row
            if {$high_row ne "pmos" || $high_net eq $low_net || abs($high_x - $low_x) >= $pitch - 1e-6} {
                continue
            }
            dict lappend below $high_net $low_net
        }
    }
    set order {}
    set done [dict create]
    set visiting [dict create]
    foreach net $nets {
        visit $net below order done visiting
    }
    return $order
}

proc layout::visit {net belowName orderName doneName visitingName} {
    upvar 1 $belowName below $orderName order $doneName done $visitingName visiting
    if {[dict exists $done $net]} {
        return
    }
    if {[dict exists $visiting $net]} {
        error "risers of [join [dict keys $visiting] {, }] cross each other: change the placement"
    }
    dict set visiting $net 1
    foreach lower [lsort -unique [dict get $below $net]] {
        visit $lower below order done visiting
    }
    dict unset visiting $net
    dict set done $net 1
    lappend order $net
}
