# Row placement and channel routing of a hand-written SPICE subcircuit in Magic, from the kit's
# device generators. A block script calls layout::build for each part and layout::stack to
# join the parts.

namespace eval layout {
    # ROW AND CHANNEL GEOMETRY (um)
    variable rail 0.6           ;# width of the VDD and VSS rails on Metal1
    variable tie_gap 0.5        ;# rail tie to the nearest gate (pSD.i, pSD.j need 0.3)
    variable wire 0.21          ;# Metal1 to Metal4 wire width, as wide as a via with its least metal
    variable via 0.2            ;# via1 to via3 with their least metal
    variable riser_gap 0.25     ;# riser beyond a source or drain contact
    variable column_gap 0.35    ;# free space between columns
    variable track_pitch 0.55   ;# Metal3 tracks, so risers of two nets meeting end to end keep 0.21 um
    variable channel_margin 0.6 ;# gate via to the first track, either side
    variable well_margin 0.6    ;# NWell beyond a PMOS row
    variable strap_pitch 0.6    ;# Metal4 straps between stacked parts
    variable share_gap 0.1      ;# between the reaches of two columns that share a riser
    variable bar_room 0.6       ;# added below the lower row for a Metal2 bar
    variable bar_width 0.3
    variable passive_gap 2.0    ;# between passives, for Metal5 and TopMetal1 spacing of wide plates
    variable landing_drop 1.5   ;# a plate's via stack below its plate
    variable landing_offset 1.0 ;# and beside its middle, top plate left and bottom plate right
    variable grid 0.005
}

# NETLIST
# Every subcircuit of a file as name -> {ports lines}, continuation lines joined
# and comments dropped.
proc layout::subcircuits {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set found [dict create]
    set name {}
    foreach line [split $text "\n"] {
        regsub {\$.*} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set found $name [list [lrange $words 2 end] {}]
        } elseif {$first eq ".ends"} {
            set name {}
        } elseif {$name ne ""} {
            lassign [dict get $found $name] ports lines
            dict set found $name [list $ports [linsert $lines end $words]]
        }
    }
    return $found
}

# Devices of one subcircuit, with the instances of the file's own subcircuits
# expanded: name -> {model drain gate source bulk w l ng}, inner names as
# XOUTER/XINNER and inner nets as XOUTER/NET. Also its ports.
proc layout::netlist {path subckt} {
    set all [subcircuits $path]
    if {![dict exists $all $subckt]} {
        error "$path holds no subcircuit $subckt"
    }
    set devices [dict create]
    set ports [lindex [dict get $all $subckt] 0]
    expand $all $subckt {} $ports devices
    dict create ports $ports devices $devices
}

proc layout::expand {all subckt prefix nets devicesName} {
    upvar 1 $devicesName devices
    lassign [dict get $all $subckt] ports lines
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    foreach words $lines {
        set name [lindex $words 0]
        if {[string index [string tolower $name] 0] ne "x"} {
            error "$subckt holds a line that is no instance: $words"
        }
        set values [dict create ng 1]
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key value
                dict set values $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lmap node [lrange $nodes 0 end-1] {
            expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}
        }]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lassign $nodes drain gate source bulk
            dict set devices $prefix$name [list $model $drain $gate $source $bulk \
                [number [dict get $values w]] [number [dict get $values l]] [expr {int([dict get $values ng])}]]
        } elseif {$model eq "cap_cmim"} {
            lassign $nodes top bottom
            dict set devices $prefix$name [list $model $top $bottom {} \
                [number [dict get $values w]] [number [dict get $values l]]]
        } elseif {$model eq "rppd"} {
            lassign $nodes first second bulk
            if {[dict exists $values b] && [dict get $values b] != 0} {
                error "$prefix$name has bends, which the row builder does not draw"
            }
            dict set devices $prefix$name [list $model $first $second $bulk \
                [number [dict get $values w]] [number [dict get $values l]]]
        } elseif {$model eq "cparasitic"} {
            # a wire estimate of the schematic, which the layout replaces
            continue
        } elseif {[dict exists $all $model]} {
            expand $all $model $prefix$name/ $nodes devices
        } else {
            error "$prefix$name is a $model, which the row builder does not draw"
        }
    }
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
# One generated cell a size and gate side, with its pins read back from the cell's labels.
proc layout::device {model w l gate_up top} {
    variable devices_made
    set key [list $model $w $l $gate_up]
    if {[info exists devices_made($key)]} {
        return $devices_made($key)
    }
    set name [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 \
        topc $gate_up botc [expr {!$gate_up}] viasrc 0 viadrn 0 viagate 0 guard 0]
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

# BUILD ONE PART
# Draws cell 'name' with two rows of devices from subcircuit 'top' of 'spice' and
# a routing channel between them. columns: a list of {upper_unit lower_unit}; a
# unit is a device name, NAME/K for finger K of a device with ng > 1, or - for
# none, and a trailing ' flip' mirrors it, so its drain and source change sides.
# The lower row is NMOS with its gates up and a VSS rail below. The upper row has
# its gates down and is PMOS under a VDD rail in NWell (upper pmos) or NMOS
# under a VSS rail (upper nmos). Every device of the subcircuit whose name matches
# one of the patterns in 'devices' must be placed. Nets named in 'ports' are
# labelled, and nets named in 'alone' get a track of their own. Further options:
#   share  nets whose facing contacts in neighbouring columns share one riser
#   bar    a net that the lower row reaches on a Metal2 bar below its devices,
#          with one riser to its track
#   pitch  the track pitch, in place of track_pitch
#   first  nets whose tracks are filled first, in this order
# Returns a dict: width, height, rails {bottom top}, tracks net -> {y from to}.
proc layout::build {name top spice columns {options {}}} {
    variable rail
    variable tie_gap
    variable wire
    variable riser_gap
    variable column_gap
    variable track_pitch
    variable channel_margin
    variable well_margin
    variable share_gap
    variable bar_room
    variable bar_width

    set options [dict merge [list upper pmos devices * ports {} alone {} ties {} share {} pitch $track_pitch first {} bar {}] $options]
    set upper [dict get $options upper]
    set ties [dict get $options ties]
    set netlist [netlist $spice $top]
    set devices [dict create]
    dict for {device value} [dict get $netlist devices] {
        if {[lindex $value 0] ni {sg13_lv_nmos sg13_lv_pmos}} {
            continue
        }
        foreach pattern [dict get $options devices] {
            if {[string match $pattern $device]} {
                dict set devices $device $value
                break
            }
        }
    }
    set rails [list VSS [expr {$upper eq "pmos" ? "VDD" : "VSS"}]]

    # units placed against units in the netlist
    set placed [dict create]
    foreach column $columns {
        foreach unit $column row {upper lower} {
            if {$unit eq "-"} {
                continue
            }
            set unit_name [lindex $unit 0]
            set base $unit_name
            regexp {^(.*)/[0-9]+$} $unit_name -> base
            if {![dict exists $devices $base]} {
                error "column unit $unit_name is not a device of $name"
            }
            lassign [dict get $devices $base] model drain gate source bulk w l ng
            set kind [expr {$row eq "lower" ? "nmos" : $upper}]
            if {$model ne "sg13_lv_$kind"} {
                error "$unit_name is a $model placed in the $row row"
            }
            if {$bulk ne [expr {$kind eq "pmos" ? "VDD" : "VSS"}]} {
                error "$unit_name has its bulk on $bulk"
            }
            if {[dict exists $placed $unit_name]} {
                error "$unit_name is placed twice"
            }
            dict set placed $unit_name 1
        }
    }
    dict for {device value} $devices {
        set ng [lindex $value 7]
        set units [list $device]
        if {$ng > 1} {
            set units {}
            for {set k 1} {$k <= $ng} {incr k} {
                lappend units $device/$k
            }
        }
        foreach unit $units {
            if {![dict exists $placed $unit]} {
                error "$unit is not placed"
            }
        }
    }

    # a cell left from an earlier run would be loaded and drawn over
    file delete $name.mag
    load $name
    box values 0 0 0 0

    # column positions and device cells, after a riser for each tie
    set x [expr {[llength $ties] * 0.8}]
    set units {}
    foreach column $columns {
        set half 0.0
        set cells {}
        foreach unit $column row {upper lower} {
            if {$unit eq "-"} {
                lappend cells {}
                continue
            }
            set base [lindex $unit 0]
            regexp {^(.*)/[0-9]+$} $base -> base
            lassign [dict get $devices $base] model drain gate source bulk w l ng
            set pins [device $model [expr {$w / $ng}] $l [expr {$row eq "lower"}] $name]
            set reach [expr {abs([lindex [dict get $pins D] 0]) + $riser_gap}]
            set half [expr {max($half, $reach + $wire / 2 + $column_gap / 2)}]
            lappend cells [dict create unit [lindex $unit 0] row $row pins $pins reach $reach \
                flip [expr {[lindex $unit 1] eq "flip"}] drain $drain gate $gate source $source w [expr {$w / $ng}]]
        }
        set pairs [expr {[info exists previous] ? [facing $previous $cells $rails [dict get $options share]] : 0}]
        if {$pairs} {
            # the facing contacts of the two columns share one riser midway between them
            set reaches [lmap before $previous cell $cells {
                expr {$cell eq "" || $before eq "" ? [continue] : [dict get $before reach] + [dict get $cell reach]}
            }]
            set x [expr {$previous_x + [tcl::mathfunc::max {*}$reaches] + $share_gap}]
        } else {
            set x [expr {$x + $half}]
        }
        set before_cells [expr {$pairs ? $previous : {{} {}}}]
        set previous {}
        foreach cell $cells index {0 1} {
            if {$cell ne ""} {
                dict set cell x [snap $x]
                dict set cell end_left [expr {[dict get $cell x] - [dict get $cell reach]}]
                dict set cell end_right [expr {[dict get $cell x] + [dict get $cell reach]}]
                if {[lindex $before_cells $index] ne ""} {
                    set before_index [dict get [lindex $before_cells $index] index]
                    set before [lindex $units $before_index]
                    set middle [snap [expr {([dict get $before end_right] + [dict get $cell end_left]) / 2}]]
                    dict set cell end_left $middle
                    lset units $before_index [dict replace $before end_right $middle]
                }
                dict set cell index [llength $units]
                lappend units $cell
            }
            lappend previous $cell
        }
        set previous_x [snap $x]
        set x [expr {$x + $half}]
    }
    set width $x

    # lower row: diffusion bottoms on one line above the bottom rail and its tie
    set bar [dict get $options bar]
    set lower_bottom [expr {$rail + $tie_gap + ($bar eq "" ? 0.0 : $bar_room)}]
    set bar_y [expr {$rail + 0.2 + $bar_width / 2}]
    set lower_gate_top 0.0
    set upper_gate_drop 0.0
    foreach cell $units {
        lassign [dict get $cell pins D] - pad_y
        lassign [dict get $cell pins G] - gate_y
        set w [dict get $cell w]
        if {[dict get $cell row] eq "lower"} {
            set origin [expr {$lower_bottom - ($pad_y - $w / 2)}]
            set lower_gate_top [expr {max($lower_gate_top, $origin + $gate_y)}]
        } else {
            set upper_gate_drop [expr {max($upper_gate_drop, ($pad_y - $w / 2) - $gate_y)}]
        }
    }
    set channel_bottom [expr {$lower_gate_top + $channel_margin}]

    # NETS AND RISERS
    # A terminal on its row's rail goes to it on Metal1; every other terminal rises
    # on Metal2 to its net's track.
    set risers {}
    set placed_cells {}
    set bar_ends {}
    foreach cell $units {
        set x [dict get $cell x]
        set row [dict get $cell row]
        set row_rail [lindex $rails [expr {$row eq "upper"}]]
        set left [expr {[dict get $cell flip] ? "source" : "drain"}]
        set right [expr {[dict get $cell flip] ? "drain" : "source"}]
        foreach side {left gate right} at [list [dict get $cell end_left] $x [dict get $cell end_right]] {
            set net [dict get $cell [expr {$side eq "gate" ? "gate" : [set $side]}]]
            dict set cell net_$side $net
            dict set cell rail_$side [expr {$side ne "gate" && $net eq $row_rail}]
            dict set cell bar_$side [expr {$side ne "gate" && $row eq "lower" && $net eq $bar}]
            if {[dict get $cell rail_$side]} {
                continue
            }
            if {[dict get $cell bar_$side]} {
                lappend bar_ends $at
                continue
            }
            if {$net in {VDD VSS} && $net ni $ties} {
                error "[dict get $cell unit] reaches $net across the channel"
            }
            lappend risers [list $net $at $row]
        }
        lappend placed_cells $cell
    }
    foreach net $ties index [lsearch -all $ties *] {
        if {$net ni $rails} {
            error "$name has no $net rail to tie to"
        }
        lappend risers [list $net [expr {0.4 + $index * 0.8}] [expr {$net eq "VSS" ? "lower" : "upper"}]]
    }
    if {$bar ne ""} {
        if {![llength $bar_ends]} {
            error "no terminal of the lower row of $name is on $bar"
        }
        # the bar rises to its track once, nearest the middle of the part
        set bar_riser [lindex $bar_ends 0]
        foreach end $bar_ends {
            if {abs($end - $width / 2) < abs($bar_riser - $width / 2) - 1e-6} {
                set bar_riser $end
            }
        }
        lappend risers [list $bar $bar_riser lower]
    }

    # tracks: one a net, ordered so that no riser from below crosses one from above
    set nets [lsort -unique [lmap riser $risers {lindex $riser 0}]]
    foreach port [dict get $options ports] {
        if {$port ni {VDD VSS} && $port ni $nets} {
            error "port $port reaches no device terminal of $name"
        }
    }
    lassign [track_levels [assign_tracks $risers $nets [dict get $options alone] [dict get $options first]] \
        $channel_bottom [dict get $options pitch]] track channel_top

    set upper_bottom [expr {$channel_top + $channel_margin + $upper_gate_drop}]
    set upper_top 0.0
    foreach cell $placed_cells {
        if {[dict get $cell row] eq "upper"} {
            set upper_top [expr {max($upper_top, $upper_bottom + [dict get $cell w])}]
        }
    }
    set top_rail [expr {$upper_top + $tie_gap}]
    set height [expr {$top_rail + $rail}]
    if {![llength [lmap cell $placed_cells {expr {[dict get $cell row] eq "upper" ? 1 : [continue]}}]]} {
        # a part with one row ends at its channel, to be met by a mirrored part
        set rails [list VSS {}]
        set height [expr {$channel_top + $channel_margin}]
    }

    # DEVICES AND THEIR WIRES
    foreach cell $placed_cells {
        set pins [dict get $cell pins]
        lassign [dict get $pins D] pad_x pad_y
        lassign [dict get $pins G] - gate_y
        set w [dict get $cell w]
        set x [dict get $cell x]
        set lower [expr {[dict get $cell row] eq "lower"}]
        set bottom [expr {$lower ? $lower_bottom : $upper_bottom}]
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
        foreach side {left right} sign {-1 1} {
            set net [dict get $cell net_$side]
            set end [dict get $cell end_$side]
            paint_box metal1 [expr {$x + $sign * abs($pad_x)}] [expr {$diffusion_y - $wire / 2}] \
                [expr {$end + $sign * $wire / 2}] [expr {$diffusion_y + $wire / 2}]
            if {[dict get $cell rail_$side]} {
                # from the contact out, so no notch is left between the contact and the link
                set rail_y [expr {$lower ? $rail / 2 : $top_rail + $rail / 2}]
                paint_box metal1 [expr {$x + $sign * abs($pad_x)}] $diffusion_y [expr {$end + $sign * $wire / 2}] $rail_y
            } elseif {[dict get $cell bar_$side]} {
                paint_box metal1 [expr {$x + $sign * abs($pad_x)}] $diffusion_y [expr {$end + $sign * $wire / 2}] $bar_y
            } else {
                via 1 $end $diffusion_y
                riser $end $diffusion_y [dict get $track $net]
                via 2 $end [dict get $track $net]
            }
        }

        # gate: a Metal1 stub toward the channel, then via1 and the riser
        set toward [expr {$lower ? 1 : -1}]
        set stub [expr {$gate_at + $toward * 0.3}]
        paint_box metal1 [expr {$x - 0.155}] [expr {$gate_at - $toward * 0.08}] [expr {$x + 0.155}] [expr {$stub + $toward * 0.105}]
        via 1 $x $stub
        set net [dict get $cell net_gate]
        riser $x $stub [dict get $track $net]
        via 2 $x [dict get $track $net]
    }

    # TRACKS AND PORT LABELS
    set tracks [dict create]
    dict for {net y} $track {
        set xs [lmap riser $risers {expr {[lindex $riser 0] eq $net ? [lindex $riser 1] : [continue]}}]
        # at least 0.8 um long, for the Metal3 least area (M3.d)
        set from [expr {[tcl::mathfunc::min {*}$xs] - 0.155}]
        set to [expr {max([tcl::mathfunc::max {*}$xs] + 0.155, $from + 0.8)}]
        paint_box metal3 $from [expr {$y - $wire / 2}] $to [expr {$y + $wire / 2}]
        dict set tracks $net [list $y $from $to]
        if {$net in [dict get $options ports]} {
            label_port $net metal3 $from $y
        }
    }

    if {$bar ne ""} {
        set from [expr {[tcl::mathfunc::min {*}$bar_ends] - $wire / 2}]
        set to [expr {[tcl::mathfunc::max {*}$bar_ends] + $wire / 2}]
        paint_box metal2 $from [expr {$bar_y - $bar_width / 2}] $to [expr {$bar_y + $bar_width / 2}]
        foreach end [lsort -unique -real $bar_ends] {
            via 1 $end $bar_y
        }
        riser $bar_riser $bar_y [dict get $track $bar]
        via 2 $bar_riser [dict get $track $bar]
    }

    # RAILS, TIES AND WELL
    # A net tied to its rail rises from it on the left, for gates held off and plates.
    foreach net $ties index [lsearch -all $ties *] {
        set tie_x [expr {0.4 + $index * 0.8}]
        set rail_y [expr {$net eq "VSS" ? $rail / 2 : $top_rail + $rail / 2}]
        via 1 $tie_x $rail_y
        riser $tie_x $rail_y [dict get $track $net]
        via 2 $tie_x [dict get $track $net]
    }
    foreach net $rails bottom [list 0.0 $top_rail] {
        if {$net eq ""} {
            continue
        }
        set tie [expr {$net eq "VDD" ? {nsubdiff nsc} : {psubdiff psc}}]
        paint_box metal1 0 $bottom $width [expr {$bottom + $rail}]
        paint_box [lindex $tie 0] 0.2 $bottom [expr {$width - 0.2}] [expr {$bottom + $rail}]
        paint_box [lindex $tie 1] 0.3 [expr {$bottom + 0.2}] [expr {$width - 0.3}] [expr {$bottom + $rail - 0.2}]
        if {$net in [dict get $options ports]} {
            label_port $net metal1 0.1 [expr {$bottom + $rail / 2}]
        }
    }
    if {$upper eq "pmos"} {
        paint_box nwell [expr {-$well_margin}] [expr {$upper_bottom - $well_margin - $upper_gate_drop}] \
            [expr {$width + $well_margin}] [expr {$height + $well_margin}]
    }

    select top cell
    save $name
    dict create name $name width $width height $height rails $rails tracks $tracks
}

# Whether two neighbouring columns can share risers: in every row that holds a
# unit in both, the two face each other with contacts of one of the nets in 'nets',
# and are equally wide, so that their links meet the riser at one height.
proc layout::facing {before after rails nets} {
    set count 0
    foreach left $before right $after row {upper lower} {
        if {$left eq "" || $right eq ""} {
            continue
        }
        set net [dict get $left [expr {[dict get $left flip] ? "drain" : "source"}]]
        if {$net ne [dict get $right [expr {[dict get $right flip] ? "source" : "drain"}]] || $net ni $nets
                || [dict get $left w] != [dict get $right w]} {
            return 0
        }
        incr count
    }
    return $count
}

# PASSIVES
# Draws cell 'name' with the MIM capacitors and rppd resistors of subcircuit 'top'
# of 'spice' in one row, left to right as in 'items', above a channel of Metal3
# tracks. Resistors lie along x. Every terminal comes down to a Metal2 riser, a
# plate's through a via stack below its plate, so the part joins the others by
# layout::stack like a device part. With 'rail VSS' the part has a VSS rail with
# its tie below the channel, which its VSS terminals reach and which must meet a
# VSS rail in the stack, and otherwise none. Every passive whose name matches one
# of the patterns in 'devices' must be placed.
proc layout::passives {name top spice items {options {}}} {
    variable rail
    variable track_pitch
    variable channel_margin
    variable passive_gap
    variable landing_drop
    variable landing_offset

    set options [dict merge {devices * ports {} alone {} rail {}} $options]
    set rail_net [dict get $options rail]
    if {$rail_net ni {{} VSS}} {
        error "a passive part has a VSS rail or none"
    }
    set devices [dict get [netlist $spice $top] devices]
    foreach item $items {
        set item [lindex $item 0]
        if {![dict exists $devices $item] || [lindex [dict get $devices $item] 0] ni {cap_cmim rppd}} {
            error "$item is no passive of $top"
        }
    }
    set names [lmap item $items {lindex $item 0}]
    dict for {device value} $devices {
        if {[lindex $value 0] ni {cap_cmim rppd} || $device in $names} {
            continue
        }
        foreach pattern [dict get $options devices] {
            if {[string match $pattern $device]} {
                error "$device is not placed"
            }
        }
    }

    file delete $name.mag
    load $name
    box values 0 0 0 0

    # x of every item, and its terminals as {net x kind}
    set x 0.0
    set cells {}
    set risers {}
    foreach entry $items {
        lassign $entry item flip
        # flipped, the first terminal is on the right
        set sign [expr {$flip eq "flip" ? -1 : 1}]
        lassign [dict get $devices $item] model first second bulk w l
        set pins [passive $model $w $l $name]
        lassign [dict get $pins size] size_x size_y
        if {$model eq "rppd"} {
            if {$bulk ne "VSS"} {
                error "$item has its substrate on $bulk"
            }
            # turned to lie along x
            lassign [list $size_y $size_x] size_x size_y
        }
        set center [expr {$x + $size_x / 2}]
        if {$model eq "rppd"} {
            set reach [dict get $pins reach]
            set terminals [list [list $first [expr {$center - $sign * $reach}] end] \
                [list $second [expr {$center + $sign * $reach}] end]]
        } else {
            set terminals [list [list $first [expr {$center - $sign * $landing_offset}] top] \
                [list $second [expr {$center + $sign * $landing_offset}] bottom]]
        }
        foreach terminal $terminals {
            if {[lindex $terminal 0] ne $rail_net} {
                lappend risers [list [lindex $terminal 0] [lindex $terminal 1] upper]
            }
        }
        lappend cells [dict create item $item model $model pins $pins x [snap $center] \
            size [list $size_x $size_y] terminals $terminals]
        set x [expr {$x + $size_x + $passive_gap}]
    }
    set width [expr {$x - $passive_gap}]

    # tracks: every riser comes from above, so the left edge fill alone orders them
    set nets [lsort -unique [lmap riser $risers {lindex $riser 0}]]
    foreach port [dict get $options ports] {
        if {$port ni $nets && $port ne $rail_net} {
            error "port $port reaches no passive of $name"
        }
    }
    set channel_bottom [expr {$rail_net eq "" ? 1.0 : $rail + 1.0}]
    lassign [track_levels [assign_tracks $risers $nets [dict get $options alone]] $channel_bottom] track channel_top
    set landing [snap [expr {$channel_top + $channel_margin + 0.5}]]

    # ITEMS AND THEIR VIA STACKS
    set height 0.0
    set pads {}
    foreach cell $cells {
        lassign [dict get $cell size] size_x size_y
        set center_x [dict get $cell x]
        set pins [dict get $cell pins]
        box values 0 0 0 0
        if {[dict get $cell model] eq "rppd"} {
            set center_y $landing
            getcell [dict get $pins name] 90 child 0 0 parent ${center_x}um ${center_y}um
        } else {
            set plate_bottom [expr {$landing + $landing_drop}]
            set center_y [snap [expr {$plate_bottom + $size_y / 2}]]
            getcell [dict get $pins name] child 0 0 parent ${center_x}um ${center_y}um
        }
        identify [string map {/ _} [dict get $cell item]]
        set height [expr {max($height, $center_y + $size_y / 2 + 1.0)}]

        foreach terminal [dict get $cell terminals] {
            lassign $terminal net terminal_x kind
            switch $kind {
                top {
                    # TopMetal1 from the top plate to a Metal5 island
                    # up to the top of the least plate, so the strip leaves TopMetal1 no neck
                    paint_box metal6 [expr {$terminal_x - 0.82}] [expr {$landing - 0.82}] \
                        [expr {$terminal_x + 0.82}] [expr {$center_y + 0.82}]
                    paint_box metal5 [expr {$terminal_x - 0.5}] [expr {$landing - 0.5}] \
                        [expr {$terminal_x + 0.5}] [expr {$landing + 0.5}]
                    paint_box via5 [expr {$terminal_x - 0.31}] [expr {$landing - 0.31}] \
                        [expr {$terminal_x + 0.31}] [expr {$landing + 0.31}]
                    plate_stack $terminal_x $landing
                    lappend pads [list $terminal_x $landing]
                }
                bottom {
                    # a Metal5 tab from the bottom plate
                    paint_box metal5 [expr {$terminal_x - 0.5}] [expr {$landing - 0.5}] \
                        [expr {$terminal_x + 0.5}] [expr {$plate_bottom + 0.6}]
                    plate_stack $terminal_x $landing
                    lappend pads [list $terminal_x $landing]
                }
                end {
                    # the resistor's own Metal2 head
                }
            }
            if {$net eq $rail_net} {
                riser $terminal_x $landing [expr {$rail / 2}]
                via 1 $terminal_x [expr {$rail / 2}]
            } else {
                riser $terminal_x $landing [dict get $track $net]
                via 2 $terminal_x [dict get $track $net]
            }
        }
    }

    if {$rail_net ne ""} {
        paint_box metal1 0 0 $width $rail
        paint_box psubdiff 0.2 0 [expr {$width - 0.2}] $rail
        paint_box psc 0.3 0.2 [expr {$width - 0.3}] [expr {$rail - 0.2}]
        if {$rail_net in [dict get $options ports]} {
            label_port $rail_net metal1 0.1 [expr {$rail / 2}]
        }
    }

    set tracks [dict create]
    dict for {net y} $track {
        set xs [lmap riser $risers {expr {[lindex $riser 0] eq $net ? [lindex $riser 1] : [continue]}}]
        set from [expr {[tcl::mathfunc::min {*}$xs] - 0.155}]
        set to [expr {max([tcl::mathfunc::max {*}$xs] + 0.155, $from + 0.8)}]
        paint_box metal3 $from [expr {$y - 0.105}] $to [expr {$y + 0.105}]
        dict set tracks $net [list $y $from $to]
        if {$net in [dict get $options ports]} {
            label_port $net metal3 $from $y
        }
    }

    select top cell
    save $name
    dict create name $name width $width height $height rails [list $rail_net {}] tracks $tracks passive 1 pads $pads
}

# One generated passive a size, with its size and, for a resistor, the distance
# from its middle to the centre of each Metal2 head.
proc layout::passive {model w l top} {
    variable passives_made
    set key [list $model $w $l]
    if {[info exists passives_made($key)]} {
        return $passives_made($key)
    }
    if {$model eq "cap_cmim"} {
        # The generator's least side of 2 um is its own: the kit's is 1.14 um (Cmim.a).
        set name [magic::gencell_makecell sg13g2::cap_cmim w $w l $l wmin 1.14 lmin 1.14]
    } else {
        set name [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    }
    load $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    set pins [dict create name $name size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]]
    if {$model eq "rppd"} {
        findlabel R1
        dict set pins reach [expr {abs([lindex [box values] 1])}]
    }
    load $top
    set passives_made($key) $pins
    return $pins
}

# Metal5 down to Metal2 at a plate's landing, with Metal3 and Metal4 pads of
# their least area.
proc layout::plate_stack {x y} {
    variable via
    set half [expr {$via / 2}]
    paint_box metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    paint_box via4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_box metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    via 3 $x $y
    via 2 $x $y
}

# A Metal2 riser from a via at 'from' to a track at 'to', at least 0.7 um long
# for the Metal2 least area (M2.d); a short one grows away from the track.
proc layout::riser {x from to} {
    variable wire
    set toward [expr {$to > $from ? 1 : -1}]
    set start [expr {$toward > 0 ? min($from, $to - 0.7) : max($from, $to + 0.7)}]
    paint_box metal2 [expr {$x - $wire / 2}] $start [expr {$x + $wire / 2}] $to
}

# A via of the given level (1 for Metal1 to Metal2, up to 3) with its metal patches,
# the lower one long along x and the upper one along y.
proc layout::via {level x y} {
    variable via
    set half [expr {$via / 2}]
    lassign [lrange {metal1 metal2 metal3 metal4} [expr {$level - 1}] $level] lower upper
    patch $lower $x $y [expr {$level % 2 ? "x" : "y"}]
    patch $upper $x $y [expr {$level % 2 ? "y" : "x"}]
    paint_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

# STACK
# Places parts (each a list of a part from layout::build or layout::passives and
# the words mirror, to turn it upside down, and left or 'at X', to place it
# other than centred; bottom first) one above the other with their rails
# abutting, and joins every net that two parts share with a vertical Metal4
# strap, at the x given in 'straps' (net -> um) or else in the middle of the
# common span of its tracks. Labels the ports of the top cell.
proc layout::stack {name parts ports {straps {}}} {
    variable wire
    variable rail
    variable strap_pitch

    file delete $name.mag
    load $name
    # narrower parts are centred, so that a symmetric part stays on the axis
    set width [tcl::mathfunc::max {*}[lmap entry $parts {dict get [lindex $entry 0] width}]]
    set y 0.0
    set placed {}
    set below_rail VSS
    set below_passive 0
    foreach entry $parts {
        set part [lindex $entry 0]
        set mirror [expr {"mirror" in [lrange $entry 1 end]}]
        set height [dict get $part height]
        lassign [dict get $part rails] bottom_rail top_rail
        if {$mirror} {
            lassign [list $top_rail $bottom_rail] bottom_rail top_rail
        }
        # passives have no rails and meet any part
        set passive [dict exists $part passive]
        if {$y > 0 && ($bottom_rail ne "" || !$passive) && !$below_passive && $bottom_rail ne $below_rail} {
            error "[dict get $part name] would meet the rail below it with '$bottom_rail'"
        }
        set words [lrange $entry 1 end]
        if {[set at [lsearch $words at]] >= 0} {
            set shift [snap [lindex $words $at+1]]
        } elseif {"left" in $words} {
            set shift 0.0
        } else {
            set shift [snap [expr {($width - [dict get $part width]) / 2}]]
        }
        box values 0 0 0 0
        if {$mirror} {
            getcell [dict get $part name] v child 0 0 parent ${shift}um [snap [expr {$y + $height}]]um
        } else {
            getcell [dict get $part name] child 0 0 parent ${shift}um [snap $y]um
        }
        identify [dict get $part name]
        lappend placed [list $part $y $mirror $shift]
        # rails abut, because contact arrays of two cells laid over each other merge into bars
        set y [expr {$y + $height}]
        set below_rail $top_rail
        set below_passive $passive
    }

    # straps
    # A track that ends short of its net's strap is stretched to it where its own
    # line in the part is free.
    set shared [dict create]
    set lines [dict create]
    foreach entry $placed index [lsearch -all $placed *] {
        lassign $entry part offset mirror shift
        dict for {net track} [dict get $part tracks] {
            lassign $track track_y from to
            set track_y [expr {$mirror ? $offset + [dict get $part height] - $track_y : $offset + $track_y}]
            set track [list $track_y [expr {$from + $shift}] [expr {$to + $shift}] $index]
            dict lappend shared $net $track
            dict lappend lines $index [linsert $track 0 $net]
        }
    }
    set labelled {}
    set strapped {}
    dict for {net tracks} $shared {
        if {[llength $tracks] > 1} {
            set from [tcl::mathfunc::max {*}[lmap track $tracks {expr {[lindex $track 1] + 0.155}}]]
            set to [tcl::mathfunc::min {*}[lmap track $tracks {expr {[lindex $track 2] - 0.155}}]]
            set low [tcl::mathfunc::min {*}[lmap track $tracks {lindex $track 0}]]
            set high [tcl::mathfunc::max {*}[lmap track $tracks {lindex $track 0}]]
            # straps apart in y may share an x
            set near [lmap other $strapped {
                expr {[lindex $other 2] < $high + 0.6 && $low < [lindex $other 3] + 0.6 ? $other : [continue]}
            }]
            # and none may cross the Metal4 pad of a plate's via stack in a part between
            foreach entry $placed {
                lassign $entry part offset mirror shift
                if {![dict exists $part pads]} {
                    continue
                }
                foreach pad [dict get $part pads] {
                    lassign $pad pad_x pad_y
                    set pad_y [expr {$mirror ? $offset + [dict get $part height] - $pad_y : $offset + $pad_y}]
                    if {$pad_y > $low - 0.6 && $pad_y < $high + 0.6} {
                        lappend near [list "a plate of [dict get $part name]" [expr {$shift + $pad_x}] $low $high]
                    }
                }
            }
            if {[dict exists $straps $net]} {
                set strap_x [dict get $straps $net]
            } else {
                set strap_x [snap [expr {($from + $to) / 2}]]
                # clear of the straps already drawn, inside the common span
                foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
                    set trial [snap [expr {($from + $to) / 2 + $step * $strap_pitch}]]
                    if {($from > $to || ($trial >= $from && $trial <= $to)) && ![llength [lmap other $near {
                            expr {abs([lindex $other 1] - $trial) < $strap_pitch - 1e-6 ? 1 : [continue]}}]]} {
                        set strap_x $trial
                        break
                    }
                }
            }
            foreach other $near {
                if {abs([lindex $other 1] - $strap_x) < $strap_pitch - 1e-6} {
                    error "the straps of $net and [lindex $other 0] are closer than $strap_pitch um"
                }
            }
            lappend strapped [list $net $strap_x $low $high]
            foreach track $tracks {
                lassign $track track_y track_from track_to index
                if {$strap_x - 0.155 < $track_from || $strap_x + 0.155 > $track_to} {
                    set new_from [expr {min($track_from, $strap_x - 0.155)}]
                    set new_to [expr {max($track_to, $strap_x + 0.155)}]
                    foreach line [dict get $lines $index] {
                        lassign $line other other_y other_from other_to
                        if {$other ne $net && abs($other_y - $track_y) < 0.42 - 1e-6 \
                                && $other_from < $new_to + 0.3 && $new_from < $other_to + 0.3} {
                            error "no strap for $net at [format %.3f $strap_x] um: its track at [format %.3f $track_y] um would meet $other"
                        }
                    }
                    paint_box metal3 $new_from [expr {$track_y - $wire / 2}] $new_to [expr {$track_y + $wire / 2}]
                    dict lappend lines $index [list $net $track_y $new_from $new_to $index]
                }
                via 3 $strap_x $track_y
            }
            paint_box metal4 [expr {$strap_x - $wire / 2}] [expr {$low - 0.155}] [expr {$strap_x + $wire / 2}] [expr {$high + 0.155}]
        }
        if {$net in $ports} {
            lassign [lindex $tracks 0] track_y from
            paint_box metal3 $from [expr {$track_y - $wire / 2}] [expr {$from + 0.8}] [expr {$track_y + $wire / 2}]
            label_port $net metal3 $from $track_y
            lappend labelled $net
        }
    }
    foreach net {VSS VDD} {
        if {$net ni $ports} {
            continue
        }
        foreach entry $placed {
            lassign $entry part offset mirror shift
            set index [lsearch [dict get $part rails] $net]
            if {$index < 0} {
                continue
            }
            set at_top [expr {$index != $mirror}]
            set rail_y [expr {$offset + ($at_top ? [dict get $part height] - $rail / 2 : $rail / 2)}]
            paint_box metal1 $shift [expr {$rail_y - $rail / 2}] [expr {$shift + 1.0}] [expr {$rail_y + $rail / 2}]
            label_port $net metal1 [expr {$shift + 0.1}] $rail_y
            lappend labelled $net
            break
        }
    }
    foreach port $ports {
        if {$port ni $labelled} {
            error "port $port of $name is in no part"
        }
    }
    # rails of one net in parts that do not touch, joined by Metal1 on the left, or
    # by Metal2 where that would cross a rail of the other net (VSS nearer the parts)
    set reach 0.8
    foreach net {VSS VDD} {
        set levels {}
        foreach entry $placed {
            lassign $entry part offset mirror shift
            set index [lsearch [dict get $part rails] $net]
            if {$index >= 0} {
                set at_top [expr {$index != $mirror}]
                lappend levels [list [expr {$offset + ($at_top ? [dict get $part height] - $rail : 0)}] $shift]
            }
        }
        if {[llength $levels] < 2} {
            continue
        }
        set low [tcl::mathfunc::min {*}[lmap level $levels {lindex $level 0}]]
        set high [expr {[tcl::mathfunc::max {*}[lmap level $levels {lindex $level 0}]] + $rail}]
        set crossing 0
        foreach entry $placed {
            lassign $entry part offset mirror
            foreach other [dict get $part rails] index {0 1} {
                if {$other eq "" || $other eq $net} {
                    continue
                }
                set at_top [expr {$index != $mirror}]
                set level [expr {$offset + ($at_top ? [dict get $part height] - $rail : 0)}]
                if {$level > $low && $level < $high} {
                    set crossing 1
                }
            }
        }
        if {!$crossing} {
            foreach level $levels {
                lassign $level level shift
                paint_box metal1 -0.8 $level $shift [expr {$level + $rail}]
            }
            paint_box metal1 -0.8 $low -0.2 $high
            continue
        }
        set strip [expr {$net eq "VSS" ? -0.8 : -1.7}]
        set reach [expr {max($reach, -$strip)}]
        foreach level $levels {
            lassign $level level shift
            paint_box metal1 $strip $level $shift [expr {$level + $rail}]
            via 1 [expr {$strip + 0.3}] [expr {$level + $rail / 2}]
        }
        paint_box metal2 $strip $low [expr {$strip + 0.6}] $high
    }

    select top cell
    list [expr {$width + $reach}] $y
}

# Track heights from track indices: net -> y, and the height of the top track.
proc layout::track_levels {slots bottom {pitch {}}} {
    variable track_pitch
    if {$pitch eq ""} {
        set pitch $track_pitch
    }
    set track [dict create]
    set count 0
    dict for {net slot} $slots {
        dict set track $net [expr {$bottom + $slot * $pitch}]
        set count [expr {max($count, $slot + 1)}]
    }
    list $track [expr {$bottom + ($count - 1) * $pitch}]
}

# TRACKS
# Risers from the lower row come up from below and those from the upper row come
# down from above. Where two nets rise within one riser pitch of each other, the
# lower net's track must lie below the upper net's, or the two Metal2 risers
# would overlap. Tracks are filled from the bottom, left edge first: a net goes
# on the lowest track where every net it must clear is already below and its
# span keeps 0.3 um from the spans there. Nets in 'exclusive' get a track of
# their own. A cycle in the
# constraints means the placement must change. Returns net -> track index.
proc layout::assign_tracks {risers nets exclusive {first {}}} {
    variable wire
    set pitch [expr {$wire + 0.21}]
    set below [dict create]
    set span [dict create]
    foreach net $nets {
        dict set below $net {}
        set xs [lmap riser $risers {expr {[lindex $riser 0] eq $net ? [lindex $riser 1] : [continue]}}]
        set from [expr {[tcl::mathfunc::min {*}$xs] - 0.155}]
        dict set span $net [list $from [expr {max([tcl::mathfunc::max {*}$xs] + 0.155, $from + 0.8)}]]
    }
    foreach low $risers {
        lassign $low low_net low_x low_row
        if {$low_row ne "lower"} {
            continue
        }
        foreach high $risers {
            lassign $high high_net high_x high_row
            if {$high_row ne "upper" || $high_net eq $low_net || abs($high_x - $low_x) >= $pitch - 1e-6} {
                continue
            }
            dict lappend below $high_net $low_net
        }
    }

    # a cycle check first, so that the filling below always ends
    set done [dict create]
    set visiting [dict create]
    set order {}
    foreach net $nets {
        visit $net below order done visiting
    }

    set left [lsort -real -index 1 [lmap net $nets {list $net [lindex [dict get $span $net] 0]}]]
    if {[llength $first]} {
        set rest [lmap entry $left {expr {[lindex $entry 0] in $first ? [continue] : [list $entry]}}]
        set left [concat [lmap net $first {expr {$net in $nets ? [list $net] : [continue]}}] {*}$rest]
    }
    set slots [dict create]
    set slot 0
    while {[dict size $slots] < [llength $nets]} {
        set used {}
        foreach entry $left {
            set net [lindex $entry 0]
            if {[dict exists $slots $net]} {
                continue
            }
            set ready 1
            foreach lower [dict get $below $net] {
                if {![dict exists $slots $lower] || [dict get $slots $lower] >= $slot} {
                    set ready 0
                }
            }
            if {!$ready} {
                continue
            }
            lassign [dict get $span $net] from to
            set alone [expr {$net in $exclusive}]
            set clear [expr {!($alone && [llength $used])}]
            foreach other $used {
                lassign [dict get $span $other] other_from other_to
                if {$other in $exclusive || ($from < $other_to + 0.3 && $other_from < $to + 0.3)} {
                    set clear 0
                }
            }
            if {$clear} {
                dict set slots $net $slot
                lappend used $net
            }
        }
        incr slot
    }
    return $slots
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

# HAND-DRAWN CELLS
# One generated device a size and gate contact (up, down or none), with its pins.
# Pad and contact sizes follow the generator: a diffusion pad's Metal1 is 0.26 um
# wide and w - 0.14 um tall (0.16 um at least); a gate contact's Metal1 is 0.16 um
# tall and 0.26 um wide, or L - 0.04 um where the gate is longer.
proc layout::gate_device {model w l contact top} {
    variable gate_devices
    set key [list $model $w $l $contact]
    if {[info exists gate_devices($key)]} {
        return $gate_devices($key)
    }
    set name [magic::gencell_makecell sg13g2::$model w $w l $l nf 1 \
        topc [expr {$contact eq "up"}] botc [expr {$contact eq "down"}] viasrc 0 viadrn 0 viagate 0 guard 0]
    load $name
    set pins [dict create name $name w $w l $l]
    foreach pin {D S} {
        findlabel $pin
        lassign [box values] x y
        dict set pins $pin [list $x $y]
    }
    set gate 0.0
    if {$contact ne "none"} {
        findlabel G
        set gate [expr {[lindex [box values] 1] - [lindex [dict get $pins D] 1]}]
    }
    # gate contact centre from the channel centre
    dict set pins gate $gate
    load $top
    set gate_devices($key) $pins
    return $pins
}

# Places a device from layout::gate_device with its channel centre at (x, y),
# drain on the right if flipped. Returns its geometry: x, y, w, l, the pad
# centres left and right, the pads' half height, the contact's centre and half width.
proc layout::put_device {pins unit x y flip} {
    lassign [dict get $pins D] pad_x pad_y
    set x [snap $x]
    set origin [snap [expr {$y - $pad_y}]]
    box values 0 0 0 0
    if {$flip} {
        getcell [dict get $pins name] h child 0 0 parent ${x}um ${origin}um
    } else {
        getcell [dict get $pins name] child 0 0 parent ${x}um ${origin}um
    }
    identify $unit
    set w [dict get $pins w]
    set l [dict get $pins l]
    set reach [expr {abs($pad_x)}]
    dict create x $x y [expr {$origin + $pad_y}] w $w l $l \
        left [expr {$x - $reach}] right [expr {$x + $reach}] \
        pad [expr {max(0.08, ($w - 0.14) / 2)}] \
        contact [expr {$origin + $pad_y + [dict get $pins gate]}] \
        contact_half [expr {max(0.13, $l / 2 - 0.02)}]
}
