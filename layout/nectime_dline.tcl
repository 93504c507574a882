set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set spice [file join $here .. cells nectime_dline.spice]

# columns of the replica's devices, named as the row builder expands them
proc replica {columns} {
    lmap column $columns {
        lmap unit $column {
            expr {$unit eq "-" ? "-" : [list XREPLICA/[lindex $unit 0] {*}[lrange $unit 1 end]]}
        }
    }
}

# TAP ROW
# Every tap is one cell drawn here and stepped along the row. Four columns, each a
# PMOS over the NMOS that shares its poly gate: the reset gate (RSTB), the input
# (IN), the pin inverter (TAP) and the chain inverter (OUT). The VBN fingers lie
# under the first two columns, and a tap load dummy, where the tap has one, under
# the pin inverter. MID, SW and SN stay on Metal1 inside the cell. IN and OUT meet
# their neighbours on Metal1 at the input contact's height, RSTB and VBN run along
# the row on Metal2 under Metal3, and the pin leaves on Metal3 over the PMOS row.

namespace eval row {
    variable current {}       ;# the cell being drawn
    variable pitch 1.25       ;# columns, so the dummy clears the VBN fingers
    variable first 0.7        ;# first column from the cell's left edge
    variable edge 0.25        ;# output wire to the cell's right edge
    variable out_offset 0.4   ;# output wire from its column, clear of the contact
    variable vbn_y 0.95       ;# VBN contacts and line
}

# Sizes of a device of the netlist: model, w of one finger, l, ng. Only the VBN
# device is drawn finger by finger.
proc row::size {devices name} {
    lassign [dict get $devices $name] model - - - - w l ng
    if {$ng > 1 && $name ne "XMNS"} {
        error "$name has ng=$ng, which the tap row does not draw"
    }
    list $model [expr {$w / $ng}] $l $ng
}

proc row::rect {layer x0 y0 x1 y1} {
    layout::paint_box $layer $x0 $y0 $x1 $y1
}

# Heights of the row, from the largest devices of the taps and inverters.
proc row::geometry {spice} {
    variable vbn_y
    set tap [dict get [layout::netlist $spice nectime_dline_tap] devices]
    set dummy [dict get [layout::netlist $spice nectime_dline_dummy] devices]
    set top [dict get [layout::netlist $spice nectime_dline] devices]
    set here [dict create tap $tap dummy $dummy top $top]

    # VBN fingers, contacts down
    lassign [size $tap XMNS] model w l ng
    set pins [layout::gate_device $model $w $l down $row::current]
    set vbn_center [expr {$vbn_y - [dict get $pins gate]}]
    set sn_y [expr {$vbn_center + max(0.08, ($w - 0.14) / 2) + 0.28}]
    set rstb_y [expr {$sn_y + 0.4}]

    # reset switch contact down, input device beside it reaching no lower and no less high
    lassign [size $tap XMNR] model w_r l ng
    set pins [layout::gate_device $model $w_r $l down $row::current]
    set n_bottom [expr {$rstb_y - [dict get $pins gate] - $w_r / 2}]
    lassign [size $tap XMNW] model w l ng
    set pins [layout::gate_device $model $w $l up $row::current]
    set contact_y [expr {max($n_bottom + $w_r, $n_bottom + $w) - $w / 2 + [dict get $pins gate]}]

    # the pin's via under the input contact keeps its Metal2 spacing to RSTB; if the
    # row must rise for it, the reset switch's contact drops to RSTB on Metal1
    lassign [size $tap XMNT] model w l ng
    set pins [layout::gate_device $model $w $l up $row::current]
    set lift [expr {max(0.0, $rstb_y + 0.47 + [dict get $pins gate] - $contact_y)}]
    set n_bottom [expr {$n_bottom + $lift}]
    set contact_y [expr {$contact_y + $lift}]
    set mid_y [expr {$contact_y + 0.36}]
    set p_bottom [expr {$mid_y + 0.28}]

    set p_width 0.3
    foreach name {XMPW XMPR XMPO XMPT} {
        set p_width [expr {max($p_width, [lindex [size $tap $name] 1])}]
    }
    foreach name {XMA1P XMA2P XMG1P XMG2P XMG3P XMEP} {
        set p_width [expr {max($p_width, [lindex [size $top $name] 1])}]
    }
    set rail_bottom [expr {$p_bottom + $p_width + 0.5}]
    dict merge $here [dict create vbn_center $vbn_center sn_y $sn_y rstb_y $rstb_y \
        n_bottom $n_bottom contact_y $contact_y mid_y $mid_y p_bottom $p_bottom \
        height [expr {$rail_bottom + 0.6}] well_bottom [expr {$p_bottom - 0.4}]]
}

# A device of the netlist placed in a column: 'row' p with its channel bottom on
# the PMOS line, 'contact' for an NMOS with its contact at the input contact
# height, or a y for the channel centre.
proc row::device {geometry devices name unit x row contact flip} {
    lassign [size $devices $name] model w l ng
    set pins [layout::gate_device $model $w $l $contact $row::current]
    switch $row {
        p { set y [expr {[dict get $geometry p_bottom] + $w / 2}] }
        contact { set y [expr {[dict get $geometry contact_y] - [dict get $pins gate]}] }
        default { set y $row }
    }
    layout::put_device $pins $unit $x $y $flip
}

# Metal1 from the centre of a device's pad on 'side' (left or right) to y, 'width' wide
# and set to the pad's middle or to one of its edges. Returns the wire and the pad.
proc row::pad_to {device side y {part middle} {width 0.26}} {
    set x [dict get $device $side]
    set from [dict get $device y]
    switch $part {
        middle { set x0 [expr {$x - $width / 2}] }
        left { set x0 [expr {$x - 0.13}] }
        right { set x0 [expr {$x + 0.13 - $width}] }
    }
    rect metal1 $x0 $from [expr {$x0 + $width}] $y
    set pad [dict get $device pad]
    list [list $x0 [expr {min($from, $y)}] [expr {$x0 + $width}] [expr {max($from, $y)}]] \
        [list [expr {$x - 0.13}] [expr {$from - $pad}] [expr {$x + 0.13}] [expr {$from + $pad}]]
}

# Poly from an NMOS gate (its contact or its channel top) to a PMOS channel bottom.
proc row::poly {n p {from contact}} {
    set x [dict get $n x]
    set half [expr {min([dict get $n l], [dict get $p l]) / 2}]
    set y0 [expr {$from eq "contact" ? [dict get $n contact] : [dict get $n y] + [dict get $n w] / 2}]
    rect poly [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {[dict get $p y] - [dict get $p w] / 2}]
}

# Pieces of Metal1 of one net that lie closer than the spacing rule are joined over
# their common height.
proc row::join_close {pieces} {
    set pieces [lsort -real -index 0 $pieces]
    foreach a $pieces {
        foreach b $pieces {
            lassign $a ax0 ay0 ax1 ay1
            lassign $b bx0 by0 bx1 by1
            set gap [expr {$bx0 - $ax1}]
            set y0 [expr {max($ay0, $by0)}]
            set y1 [expr {min($ay1, $by1)}]
            if {$gap > 0 && $gap < 0.18 + 1e-6 && $y1 - $y0 > 0.16} {
                rect metal1 $ax1 $y0 $bx0 $y1
            }
        }
    }
}

# Input: Metal1 from the cell's left edge to the input contact, or from Metal3 at
# height y3 through a via stack left of the contact, which leaves the contact's
# own Metal1 clear of the pads below it. Returns the via's x.
proc row::input {geometry device input} {
    set x [dict get $device x]
    set y [dict get $geometry contact_y]
    if {$input eq "edge"} {
        rect metal1 0 [expr {$y - 0.08}] $x [expr {$y + 0.08}]
        return $x
    }
    set via_x [expr {$x - 0.37}]
    rect metal1 [expr {$x - 0.52}] [expr {$y - 0.105}] [expr {$x + 0.13}] [expr {$y + 0.105}]
    if {abs($input - $y) > 1e-6} {
        layout::via 1 $via_x $y
        rect metal2 [expr {$via_x - 0.105}] $y [expr {$via_x + 0.105}] $input
        layout::via 2 $via_x $input
    } else {
        stack $via_x $y
    }
    return $via_x
}

# Via1 and via2 at one point, with Metal2 of its least area.
proc row::stack {x y} {
    rect metal2 [expr {$x - 0.105}] [expr {$y - 0.35}] [expr {$x + 0.105}] [expr {$y + 0.35}]
    layout::via 1 $x $y
    layout::via 2 $x $y
}

# Output: the drains of a PMOS and an NMOS in one column joined on Metal1 beside
# the column, on to the cell's right edge at the input contact height, and to
# Metal3 there if asked. Returns the wire's x.
proc row::output {geometry p n width metal3} {
    variable out_offset
    set x [expr {[dict get $p x] + $out_offset}]
    set y [dict get $geometry contact_y]
    rect metal1 [expr {$x - 0.08}] [expr {[dict get $n y] - [dict get $n pad]}] [expr {$x + 0.08}] \
        [expr {[dict get $p y] + [dict get $p pad]}]
    rect metal1 $x [expr {$y - 0.08}] $width [expr {$y + 0.08}]
    if {$metal3} {
        stack [expr {$x + 0.15}] $y
    }
    return $x
}

# Metal2 lines of RSTB and VBN across a cell, each with Metal3 over it.
proc row::lines {geometry width {start 0.0}} {
    variable vbn_y
    foreach y [list [dict get $geometry rstb_y] $vbn_y] {
        rect metal2 $start [expr {$y - 0.105}] $width [expr {$y + 0.105}]
        rect metal3 $start [expr {$y - 0.105}] $width [expr {$y + 0.105}]
        layout::via 2 [expr {$width / 2}] $y
    }
}

# ONE TAP
# kind: pin (the pin on Metal3 over the PMOS row) or dummy (with a load dummy
# under it as well).
proc row::tap_cell {name geometry kind} {
    variable pitch
    variable first
    variable edge
    variable out_offset
    variable vbn_y
    set tap [dict get $geometry tap]
    file delete $name.mag
    load $name
    set row::current $name
    box values 0 0 0 0

    set columns [lmap k {0 1 2 3} {expr {$first + $k * $pitch}}]
    lassign $columns c0 c1 c2 c3
    set width [layout::snap [expr {$c3 + $out_offset + 0.08 + $edge}]]

    # devices
    set mpr [device $geometry $tap XMPR XMPR $c0 p none 1]
    set mpw [device $geometry $tap XMPW XMPW $c1 p none 0]
    set mpt [device $geometry $tap XMPT XMPT $c2 p none 1]
    set mpo [device $geometry $tap XMPO XMPO $c3 p none 1]
    lassign [size $tap XMNR] - w_r
    set mnr [device $geometry $tap XMNR XMNR $c0 [expr {[dict get $geometry n_bottom] + $w_r / 2}] down 1]
    set mnw [device $geometry $tap XMNW XMNW $c1 contact up 1]
    set mnt [device $geometry $tap XMNT XMNT $c2 contact up 1]
    set mno [device $geometry $tap XMNO XMNO $c3 contact up 1]
    lassign [size $tap XMNS] - w_s l_s ng_s
    set fingers {}
    set finger_pitch [expr {$l_s + 0.68 + 0.21}]
    for {set k 0} {$k < $ng_s} {incr k} {
        set x [expr {$first + $k * $finger_pitch}]
        lappend fingers [device $geometry $tap XMNS XMNS_$k $x [dict get $geometry vbn_center] down [expr {$k % 2 == 0}]]
    }

    # gates
    poly $mnr $mpr channel
    foreach {n p} [list $mnw $mpw $mnt $mpt $mno $mpo] {
        poly $n $p
    }

    set vdd_top [expr {[dict get $geometry height] - 0.3}]
    set vss {}

    # supplies
    foreach {device side} [list $mpr left $mpw right $mpt left $mpo left] {
        pad_to $device $side $vdd_top
    }
    foreach {device side} [list $mnt left $mno left] {
        lappend vss {*}[pad_to $device $side 0.3]
    }

    # MID
    set mid_y [dict get $geometry mid_y]
    set link_bottom [expr {min([dict get $mpr y] - [dict get $mpr pad], [dict get $mpw y] - [dict get $mpw pad])}]
    set link_top [expr {max($link_bottom + 0.16, min([dict get $mpr y] + [dict get $mpr pad], [dict get $mpw y] + [dict get $mpw pad]))}]
    rect metal1 [dict get $mpr right] $link_bottom [dict get $mpw left] $link_top
    set x01 [expr {($c0 + $c1) / 2}]
    rect metal1 [expr {$x01 - 0.08}] [expr {$mid_y - 0.08}] [expr {$x01 + 0.08}] $link_top
    set drop [expr {$c1 + [dict get $mnw contact_half] + 0.19 + 0.08}]
    rect metal1 [expr {$x01 - 0.08}] [expr {$mid_y - 0.08}] [expr {$drop + 0.08}] [expr {$mid_y + 0.08}]
    rect metal1 [expr {$drop - 0.08}] [expr {[dict get $mnw y] - [dict get $mnw pad]}] [expr {$drop + 0.08}] $mid_y
    set y [dict get $geometry contact_y]
    rect metal1 [expr {$drop - 0.08}] [expr {$y - 0.08}] [expr {$c3 + 0.08}] [expr {$y + 0.08}]

    # SW
    set sw_bottom [expr {min([dict get $mnr y] - [dict get $mnr pad], [dict get $mnw y] - [dict get $mnw pad])}]
    set sw_top [expr {max($sw_bottom + 0.16, min([dict get $mnr y] + [dict get $mnr pad], [dict get $mnw y] + [dict get $mnw pad]))}]
    rect metal1 [dict get $mnr right] $sw_bottom [dict get $mnw left] $sw_top

    # SN
    set sn_y [dict get $geometry sn_y]
    set sn_x [expr {$c0 - [dict get $mnr contact_half] - 0.025 - 0.2 - 0.08}]
    set pad_bottom [expr {[dict get $mnr y] - [dict get $mnr pad]}]
    rect metal1 [expr {$sn_x - 0.08}] [expr {$sn_y - 0.08}] [expr {$sn_x + 0.08}] [expr {$pad_bottom + 0.16}]
    rect metal1 [expr {$sn_x - 0.08}] $pad_bottom [dict get $mnr left] [expr {$pad_bottom + 0.16}]
    set sn_right $sn_x
    foreach finger $fingers k [lsearch -all $fingers *] {
        set drain [expr {$k % 2 == 0 ? "right" : "left"}]
        set source [expr {$k % 2 == 0 ? "left" : "right"}]
        set x [dict get $finger $drain]
        rect metal1 [expr {$x - 0.08}] [dict get $finger y] [expr {$x + 0.08}] $sn_y
        set sn_right [expr {max($sn_right, $x)}]
        lappend vss {*}[pad_to $finger $source 0.3 [expr {$source eq "left" ? "left" : "right"}] 0.16]
    }
    rect metal1 [expr {$sn_x - 0.08}] [expr {$sn_y - 0.08}] [expr {$sn_right + 0.08}] [expr {$sn_y + 0.08}]

    # RSTB and VBN
    # contact landings large enough for the Metal1 least area
    set y [dict get $geometry rstb_y]
    rect metal1 [expr {$c0 - 0.155}] [expr {$y - 0.105}] [expr {$c0 + 0.35}] [expr {$y + 0.105}]
    rect metal1 [expr {$c0 - 0.13}] $y [expr {$c0 + 0.13}] [dict get $mnr contact]
    layout::via 1 $c0 $y
    foreach finger $fingers {
        set x [dict get $finger x]
        set y [dict get $finger contact]
        set half [dict get $finger contact_half]
        rect metal1 [expr {$x - $half}] [expr {$y - 0.105}] [expr {$x + $half}] [expr {$y + 0.105}]
        layout::via 1 $x $y
    }
    lines $geometry $width

    # IN and OUT
    input $geometry $mnw edge
    output $geometry $mpo $mno $width 0

    # TAP: drains joined on Metal2, to Metal3 over the PMOS pad
    set tap_x [dict get $mpt right]
    set tap_y [dict get $mpt y]
    rect metal1 [expr {$tap_x - 0.13}] [expr {$tap_y - 0.15}] [expr {$tap_x + 0.25}] [expr {$tap_y + 0.15}]
    layout::via 1 $tap_x $tap_y
    set y [dict get $mnt y]
    rect metal1 [expr {[dict get $mnt right] - 0.155}] [expr {$y - 0.105}] [expr {[dict get $mnt right] + 0.3}] [expr {$y + 0.105}]
    layout::via 1 [dict get $mnt right] $y
    rect metal2 [expr {min($tap_x, [dict get $mnt right]) - 0.105}] [dict get $mnt y] \
        [expr {max($tap_x, [dict get $mnt right]) + 0.105}] $tap_y
    layout::via 2 $tap_x $tap_y

    # tap load dummy, gate on the pin from the NMOS drain
    if {$kind eq "dummy"} {
        set dummy_devices [dict get $geometry dummy]
        lassign [size $dummy_devices XMN] - w_d
        set s_top [expr {[dict get [lindex $fingers 0] y] + $w_s / 2}]
        set x_d [expr {max([dict get $mnt right], [dict get [lindex $fingers end] x] + ($l_s + 0.68) / 2 + 0.21 + 0.405)}]
        set mnd [device $geometry $dummy_devices XMN XMN_dummy $x_d [expr {$s_top - $w_d / 2}] up 0]
        if {abs($x_d - [dict get $mnt right]) > 1e-6} {
            error "the tap load dummy is not under the pin"
        }
        rect metal1 [expr {$x_d - 0.08}] [dict get $mnd contact] [expr {$x_d + 0.08}] [dict get $mnt y]
        lappend vss {*}[pad_to $mnd left 0.3] {*}[pad_to $mnd right 0.3]
    }
    join_close $vss

    select top cell
    save $name
    dict create name $name width $width tap [list $tap_x $tap_y]
}

# One inverter of the launch buffer, the guard or the TEND driver. input: edge or a Metal3
# height. The first cell of the row keeps its Metal2 lines off the left edge,
# where the stack joins the rails on Metal2.
proc row::inverter_cell {name geometry p_name n_name input metal3 {start 0.0}} {
    variable edge
    variable out_offset
    set column 0.9
    set top [dict get $geometry top]
    file delete $name.mag
    load $name
    set row::current $name
    box values 0 0 0 0
    set width [layout::snap [expr {$column + $out_offset + 0.08 + $edge}]]
    set p [device $geometry $top $p_name $p_name $column p none 1]
    set n [device $geometry $top $n_name $n_name $column contact up 1]
    poly $n $p
    pad_to $p left [expr {[dict get $geometry height] - 0.3}]
    pad_to $n left 0.3
    set in_x [input $geometry $n $input]
    set out_x [output $geometry $p $n $width $metal3]
    lines $geometry $width $start
    select top cell
    save $name
    dict create name $name width $width in $in_x out [expr {$out_x + 0.15}]
}

# THE ROW
# Rails, ties and well over the whole row.
proc row::frame {geometry width} {
    set height [dict get $geometry height]
    foreach net {VSS VDD} bottom [list 0.0 [expr {$height - 0.6}]] {
        set tie [expr {$net eq "VDD" ? {nsubdiff nsc} : {psubdiff psc}}]
        rect metal1 0 $bottom $width [expr {$bottom + 0.6}]
        rect [lindex $tie 0] 0.2 $bottom [expr {$width - 0.2}] [expr {$bottom + 0.6}]
        rect [lindex $tie 1] 0.3 [expr {$bottom + 0.2}] [expr {$width - 0.3}] [expr {$bottom + 0.4}]
    }
    rect nwell -0.6 [dict get $geometry well_bottom] [expr {$width + 0.6}] [expr {$height + 0.6}]
}

proc row::place {cell x} {
    box values 0 0 0 0
    getcell [dict get $cell name] child 0 0 parent [layout::snap $x]um 0um
    identify [dict get $cell name]_[string map {. _} [layout::snap $x]]
}

# Draws the line as one part for layout::stack: launch buffer, the taps, the guard
# gates and the TEND driver, left to right.
proc row::line_part {name spice} {
    variable first
    set row::current $name
    file delete $name.mag
    load $name
    set geometry [geometry $spice]
    set contact_y [dict get $geometry contact_y]

    set pin [tap_cell nectime_dline_tap $geometry pin]
    set with_dummy [tap_cell nectime_dline_tap_dummy $geometry dummy]
    set tap_y [lindex [dict get $pin tap] 1]
    set cells [list [inverter_cell nectime_dline_a1 $geometry XMA1P XMA1N $contact_y 0 0.4]]
    lappend cells [inverter_cell nectime_dline_a2 $geometry XMA2P XMA2N edge 0]
    lappend cells $with_dummy
    for {set k 1} {$k <= 16} {incr k} {
        lappend cells $pin
    }
    foreach k {1 2 3} {
        lappend cells [inverter_cell nectime_dline_g$k $geometry XMG${k}P XMG${k}N edge 0]
    }
    lappend cells [inverter_cell nectime_dline_e $geometry XMEP XMEN edge 1]

    load $name
    set row::current $name
    set x 0.0
    set at {}
    foreach cell $cells {
        place $cell $x
        lappend at $x
        set x [expr {$x + [dict get $cell width]}]
    }
    set width $x
    frame $geometry $width

    # TRACKS
    set tracks [dict create]
    variable vbn_y
    dict set tracks IREF [list $vbn_y 0.0 $width]
    dict set tracks RSTB [list [dict get $geometry rstb_y] 0.0 $width]
    set x [expr {[lindex $at 0] + [dict get [lindex $cells 0] in]}]
    dict set tracks REPSPLIT [list $contact_y [expr {$x - 0.155}] [expr {$x + 0.645}]]
    set tap_x [lindex [dict get $pin tap] 0]
    for {set k 1} {$k <= 16} {incr k} {
        set x [expr {[lindex $at [expr {2 + $k}]] + $tap_x}]
        dict set tracks TAP$k [list $tap_y [expr {$x - 0.155}] [expr {$x + 0.645}]]
    }
    set x [expr {[lindex $at end] + [dict get [lindex $cells end] out]}]
    dict set tracks TEND [list $contact_y [expr {$x - 0.645}] [expr {$x + 0.155}]]
    dict for {net track} $tracks {
        lassign $track y from to
        rect metal3 $from [expr {$y - 0.105}] $to [expr {$y + 0.105}]
    }

    # the same Metal3 on the dummy tap's pin, which no latch takes
    set x [expr {[lindex $at 2] + $tap_x}]
    rect metal3 [expr {$x - 0.155}] [expr {$tap_y - 0.105}] [expr {$x + 0.645}] [expr {$tap_y + 0.105}]

    select top cell
    save $name
    dict create name $name width $width height [dict get $geometry height] rails {VSS VDD} tracks $tracks
}

# RESET DRIVERS AND BIAS
set bias {{XMSP1 XMSN1} {XMSP2 XMSN2} {- XMNREF}}

# REPLICA INPUT PAIR
# Both rows NMOS, each finger over its twin. The units held off stand at the
# ends and beside the middle, so every unit that conducts has a neighbour.
set pair [lmap unit {XMIB2 XMIA1 XMIB1 XMIA2 XMIB3 XMIB4} {
    list XREPLICA/$unit/2 XREPLICA/$unit/1
}]

# REPLICA STAGE 2 AND CLOCK BUFFER
# Mirrored about the middle column as in the comparator, OUTP and DIP on the left.
set core [replica {
    {XMPK1 XMNK1}
    {XMC1 -}
    {- XMR1}
    {XMLP1/1 XMLN1}
    {XMLP1/2 -}
    {XMSW XMT1}
    {{XMLP2/2 flip} -}
    {{XMLP2/1 flip} {XMLN2 flip}}
    {- {XMR2 flip}}
    {{XMC2 flip} -}
    {XMPK2 XMNK2}
}]

# REPLICA DETECTOR
# The columns of nectime_done, with one finger on DONE.
set detector [replica {
    {XMPG2 XMNG2}
    {XMPH2 XMNH2}
    {- XMNS3}
    {XMPS4 XMNS5}
    {- XMNS8}
    {XMPS1 XMNS2}
    {XMPS3 XMNS6}
    {XMPS2 XMNS1}
    {- XMNS4}
    {- XMNS7}
    {XMPH1 XMNH1}
    {XMPG1 XMNG1}
}]

set out [lindex $argv end]
file mkdir $out
cd $out
set parts {}

# PASSIVES
# The VBN decoupling and the AVG capacitor lie under the replica.
# The input resistors lie one over the other above the line, as wide as it, their AVG
# ends on the left over the replica.
set caps [layout::passives nectime_dline_caps nectime_dline $spice {XCBN XCAVG} \
    {rail VSS devices XC* alone {IREF AVG}}]
set feedback [layout::passives nectime_dline_feedback nectime_dline $spice \
    {{XRFB flip}} {rail VSS devices XRFB ports VFB}]
set reference [layout::passives nectime_dline_reference nectime_dline $spice \
    {{XRREF flip}} {rail VSS devices XRREF ports VREF}]

set pair_part [layout::build nectime_dline_pair nectime_dline $spice $pair \
    {upper nmos devices XREPLICA/XMI* ties VSS}]
set core_part [layout::build nectime_dline_core nectime_dline $spice $core \
    {devices {XREPLICA/XMPK* XREPLICA/XMNK* XREPLICA/XMC* XREPLICA/XMT* XREPLICA/XMS* XREPLICA/XML* XREPLICA/XMR*} ties VDD}]
set detector_part [layout::build nectime_dline_detector nectime_dline $spice $detector \
    {devices {XREPLICA/XMPG* XREPLICA/XMNG* XREPLICA/XMPH* XREPLICA/XMNH* XREPLICA/XMPS* XREPLICA/XMNS*}}]
set bias_part [layout::build nectime_dline_bias nectime_dline $spice $bias \
    {devices {XMS?1 XMS?2 XMNREF}}]
set line_part [row::line_part nectime_dline_line $spice]

# STACK
# The replica's parts share the axis of the capacitors under them, and the
# bias stands beside the replica's clock gates. The line is drawn from the left
# edge, so REPSPLIT runs left to the launch buffer.
proc middle {part net shift} {
    lassign [dict get $part tracks $net] - from to
    layout::snap [expr {$shift + ($from + $to) / 2}]
}
proc common {net args} {
    set from -Inf
    set to Inf
    foreach {part shift} $args {
        lassign [dict get $part tracks $net] - track_from track_to
        set from [expr {max($from, $shift + $track_from)}]
        set to [expr {min($to, $shift + $track_to)}]
    }
    layout::snap [expr {($from + $to) / 2}]
}
set axis [expr {[dict get $caps width] / 2}]
foreach part {pair_part core_part detector_part} {
    set shift($part) [layout::snap [expr {$axis - [dict get [set $part] width] / 2}]]
}
set shift(bias_part) [expr {$shift(core_part) + 1.0}]
set straps [dict create \
    AVG [layout::snap [expr {$shift(pair_part) + [lindex [dict get $pair_part tracks AVG] 2] - 0.3}]] \
    XREPLICA/DIP [middle $core_part XREPLICA/DIP $shift(core_part)] \
    XREPLICA/DIN [middle $core_part XREPLICA/DIN $shift(core_part)] \
    VDD [middle $core_part VDD $shift(core_part)] \
    IREF [expr {$shift(bias_part) + 6.0}] \
    CLK [middle $bias_part CLK $shift(bias_part)] \
    RSTB [middle $bias_part RSTB $shift(bias_part)] \
    REPSPLIT [middle $line_part REPSPLIT 0.0]]
foreach net {XREPLICA/OUTP XREPLICA/OUTN} {
    dict set straps $net [common $net $core_part $shift(core_part) $detector_part $shift(detector_part)]
}
lassign [layout::stack nectime_dline [list \
    [list $caps mirror left] [list $pair_part at $shift(pair_part)] [list $core_part at $shift(core_part)] \
    [list $detector_part mirror at $shift(detector_part)] [list $bias_part at $shift(bias_part)] \
    [list $line_part mirror left] [list $feedback at 0.3] [list $reference at 0.3]] \
    {VDD VSS CLK VFB VREF IREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
     TAP13 TAP14 TAP15 TAP16 TEND} $straps] width height
puts [format "nectime_dline: %.2f um x %.2f um" $width $height]
save nectime_dline
gds write nectime_dline

# Magic writes rppd without EXTBlock.
exec $env(PYTHON_EXE) [file join $here extblock.py] nectime_dline.gds
quit -noprompt
