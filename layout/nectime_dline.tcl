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

# LINE
# Each tap is one set of columns, PMOS over the NMOS that share its gate. The
# launch delay comes first and the TEND buffer sits after the strobe tap, so
# LAUNCH and S20 stay local. Every tap load dummy follows its own tap.
proc tap {tap} {
    list [list $tap/XMPW $tap/XMNW] [list $tap/XMPR $tap/XMNR] [list - $tap/XMNS/1] [list - $tap/XMNS/2] \
        [list $tap/XMPO $tap/XMNO] [list $tap/XMPT $tap/XMNT]
}
set line {{XMA1P XMA1N} {XMA2P XMA2N} {XMA3P XMA3N} {XMA4P XMA4N}}
lappend line {*}[tap XT0] {- XD0/XMN}
for {set k 1} {$k <= 16} {incr k} {
    lappend line {*}[tap XT$k]
}
foreach guard {XG1 XG2 XG3} dummy {XD17 XD18 XD19} {
    lappend line {*}[tap $guard] [list - $dummy/XMN]
}
lappend line {*}[tap XG4] {XMEP1 XMEN1} {XMEP2 XMEN2} {*}[tap XTL]

# RESET DRIVERS AND BIAS
set bias {{XMSP1 XMSN1} {XMSP2 XMSN2} {- XMNREF} {XMPL XMNL}}

# REPLICA INPUT PAIR
# Both rows NMOS, each finger over its twin. The units held off stand at the
# ends and beside the middle, so every unit that conducts has a neighbour.
set pair [lmap unit {XMIB2 XMIA1 XMIB1 XMIA2 XMIB3 XMIB4} {
    list XREPLICA/$unit/2 XREPLICA/$unit/1
}]

# REPLICA STAGE 2 AND CLOCK BUFFER
# Mirrored about the middle column as in the comparator, OUTP and DIP on the left.
set core [replica {
    {XMC1 -}
    {XMS1 XMR1}
    {XMLP1/1 XMLN1}
    {XMLP1/2 -}
    {XMPK1 XMNK1}
    {XMSW XMT1}
    {XMPK2 XMNK2}
    {{XMLP2/2 flip} -}
    {{XMLP2/1 flip} {XMLN2 flip}}
    {- {XMR2 flip}}
    {{XMC2 flip} -}
}]

# REPLICA DETECTOR
# The columns of nectime_done, with one finger on DONE.
set detector [replica {
    {XMPD2 XMND2}
    {XMPD1 XMND1}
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
# The decoupling and the AVG capacitor lie under the replica, AVG in the middle.
# The input resistors lie side by side above the line, their AVG ends meeting in
# the middle.
set caps [layout::passives nectime_dline_caps nectime_dline $spice {XCBN XCAVG {XCBL flip}} \
    {rail VSS devices XC* alone {IREF AVG VDD VBL}}]
set resistors [layout::passives nectime_dline_resistors nectime_dline $spice \
    {XRFB {XRREF flip}} {rail VSS devices {XRFB XRREF} ports {VFB VREF}}]

set pair_part [layout::build nectime_dline_pair nectime_dline $spice $pair \
    {upper nmos devices XREPLICA/XMI* ties VSS}]
set core_part [layout::build nectime_dline_core nectime_dline $spice $core \
    {devices {XREPLICA/XMPK* XREPLICA/XMNK* XREPLICA/XMC* XREPLICA/XMT* XREPLICA/XMS* XREPLICA/XML* XREPLICA/XMR*} ties VDD}]
set detector_part [layout::build nectime_dline_detector nectime_dline $spice $detector \
    {devices {XREPLICA/XMPD* XREPLICA/XMND* XREPLICA/XMPG* XREPLICA/XMNG* XREPLICA/XMPH* XREPLICA/XMNH* XREPLICA/XMPS* XREPLICA/XMNS*}}]
set bias_part [layout::build nectime_dline_bias nectime_dline $spice $bias \
    {devices {XMS?1 XMS?2 XMNREF XMNL XMPL}}]
set line_part [layout::build nectime_dline_line nectime_dline $spice $line \
    {devices {XT* XG* XD* XMA* XME*} alone {IREF RSTB}}]

# STACK
# The replica's parts share the axis of the capacitors under them, and the
# bias stands beside the replica's clock and VBL gates. The line is drawn from
# the left edge, so REPDONE runs left to the launch delay.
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
    AVG [middle $pair_part AVG $shift(pair_part)] \
    XREPLICA/DIP [middle $core_part XREPLICA/DIP $shift(core_part)] \
    XREPLICA/DIN [middle $core_part XREPLICA/DIN $shift(core_part)] \
    VDD [middle $core_part VDD $shift(core_part)] \
    VBL [middle $core_part VBL $shift(core_part)] \
    IREF [expr {$shift(bias_part) + 6.0}] \
    CLK [middle $bias_part CLK $shift(bias_part)] \
    RSTB [middle $bias_part RSTB $shift(bias_part)] \
    REPDONE [middle $line_part REPDONE 0.0]]
foreach net {XREPLICA/OUTP XREPLICA/OUTN} {
    dict set straps $net [common $net $core_part $shift(core_part) $detector_part $shift(detector_part)]
}
lassign [layout::stack nectime_dline [list \
    [list $caps mirror left] [list $pair_part at $shift(pair_part)] [list $core_part at $shift(core_part)] \
    [list $detector_part mirror at $shift(detector_part)] [list $bias_part at $shift(bias_part)] \
    [list $line_part mirror left] [list $resistors left]] \
    {VDD VSS CLK VFB VREF IREF VBL TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
     TAP13 TAP14 TAP15 TAP16 TEND} $straps] width height
puts [format "nectime_dline: %.2f um x %.2f um" $width $height]
save nectime_dline
gds write nectime_dline

# Magic writes rppd without EXTBlock.
exec $env(PYTHON_EXE) [file join $here extblock.py] nectime_dline.gds
quit -noprompt
