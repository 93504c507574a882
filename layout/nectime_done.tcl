set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# PLACEMENT
# Each column is {PMOS NMOS}. Inverter pairs share their gate riser, and the split
# gate's PMOS stand over the NMOS that take the same gate. The order keeps the
# spans of HIP, HIN, SPLIT and DONEB short, because their wiring slows DONE.
set columns {
    {XMPD2/2 -}
    {XMPD2/1 XMND2}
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
}

set out [lindex $argv end]
file mkdir $out
cd $out
set part [layout::build nectime_done nectime_done [file join $here .. cells nectime_done.spice] $columns \
    {ports {VDD VSS OUTP OUTN DONE SIGN}}]
puts [format "nectime_done: %.2f um x %.2f um" [dict get $part width] [dict get $part height]]
gds write nectime_done
quit -noprompt
