set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set spice [file join $here .. cells nectime_comp.spice]

# INPUT PAIR
# Two rows, ABBA over BAAB (A on INP, B on INN), the upper row drawn as the
# mirror image of a row like the lower one, so the axis between them maps A
# onto B and DIP onto DIN. Each row routes its own half of the channel.
proc fingers {units} {
    set found {}
    foreach unit $units {
        lappend found [list - $unit/1] [list - $unit/2]
    }
    return $found
}
set lower_pair {XMIA1 XMIB1 XMIB2 XMIA2 XMIA3 XMIB3 XMIB4 XMIA4 XMIA5 XMIB5}
set upper_pair {XMIB6 XMIA6 XMIA7 XMIB7 XMIB8 XMIA8 XMIA9 XMIB9 XMIB10 XMIA10}

# STAGE 2, CLOCK BUFFER, TAIL AND PRECHARGE
# PMOS over NMOS that share a gate where they can.
set core {
    {XMPK1 XMNK1}
    {XMPK2 XMNK2}
    {XMC1 XMT1}
    {XMC2 XMR2}
    {XMS1 XMR1}
    {XMS2 XMLN1}
    {XMS3 XMLN2}
    {XMS4 -}
    {XMSW -}
    {XMLP1/1 -}
    {XMLP1/2 -}
    {XMLP2/1 -}
    {XMLP2/2 -}
}

set out [lindex $argv end]
file mkdir $out
cd $out
set lower [layout::build nectime_comp_pair_lower nectime_comp $spice [fingers $lower_pair] \
    [list devices $lower_pair shared {DIP DIN TAIL INP INN}]]
set upper [layout::build nectime_comp_pair_upper nectime_comp $spice [fingers $upper_pair] \
    [list devices $upper_pair shared {DIP DIN TAIL INP INN}]]
set stage [layout::build nectime_comp_core nectime_comp $spice $core \
    {devices {XMPK* XMNK* XMC* XMT* XMS* XML* XMR*} shared {DIP DIN TAIL}}]
lassign [layout::stack nectime_comp [list [list $lower] [list $upper mirror] [list $stage]] \
    {VDD VSS CLK INP INN VBL OUTP OUTN}] width height
puts [format "nectime_comp: %.2f um x %.2f um" $width $height]
save nectime_comp
gds write nectime_comp
quit -noprompt
