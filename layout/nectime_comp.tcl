set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
set spice [file join $here .. cells nectime_comp.spice]

# INPUT PAIR
# Two rows, ABBA over BAAB (A on INP, B on INN), the upper row drawn as the
# mirror image of a row like the lower one, so the axis between them maps A
# onto B and DIP onto DIN. Each row routes its own half of the channel.
# The fingers of a device face each other with their drains, and neighbouring
# devices with their sources, so every riser serves two fingers and no DI
# riser stands next to a TAIL riser. TAIL runs on a Metal2 bar under the row
# and rises once, in the middle. The DI tracks lie next to the devices, on a
# 1 um pitch, because two tracks at the least spacing coupled by about 3 fF.
proc fingers {units} {
    set found {}
    foreach unit $units {
        lappend found [list - [list $unit/1 flip]] [list - $unit/2]
    }
    return $found
}
set lower_pair {XMIA1 XMIB1 XMIB2 XMIA2 XMIA3 XMIB3 XMIB4 XMIA4 XMIA5 XMIB5}
set upper_pair {XMIB6 XMIA6 XMIA7 XMIB7 XMIB8 XMIA8 XMIA9 XMIB9 XMIB10 XMIA10}

# STAGE 2, CLOCK BUFFER, TAIL AND PRECHARGE
# Mirrored about the middle column, the OUTP and DIP side on the left and the
# OUTN and DIN side on the right. The precharge and reset devices stand at the
# two ends with their rail contacts outward, the latch next to them, and the
# clock buffer and both tails in the middle, the first inverter on the middle
# column. A clock buffer split over the two ends put CLK beside DIP and CLKD
# beside DIN, and the drawn comparator tripped 0.22 mV from zero at tt.
# The channel's tracks run DIP and DIN on one track, then OUTP and OUTN side by
# side, then CLK, TAIL, CLKB, LAT and CLKD. Every clock lies two or more tracks
# above the outputs and couples to DIP and DIN, and to OUTP and OUTN, alike.
# With CLK between the outputs they carried 0.4 fF less each, but the tracks
# above and below them differed, and the trip was 0.04 to 0.06 mV from zero,
# enough to move a zero input's decision to tap 15 at ss_hot.
set core {
    {XMC1 {XMR1 flip}}
    {{XMLP1/1 flip} {XMLN1 flip}}
    {XMLP1/2 -}
    {{XMPK2 flip} {XMNK2 flip}}
    {XMPK1 XMNK1}
    {{XMSW flip} XMT1}
    {{XMLP2/2 flip} -}
    {XMLP2/1 XMLN2}
    {{XMC2 flip} XMR2}
}

set out [lindex $argv end]
file mkdir $out
cd $out
set lower [layout::build nectime_comp_pair_lower nectime_comp $spice [fingers $lower_pair] \
    [list devices $lower_pair share {DIP DIN TAIL} bar TAIL pitch 1.0 first {DIP DIN}]]
set upper [layout::build nectime_comp_pair_upper nectime_comp $spice [fingers $upper_pair] \
    [list devices $upper_pair share {DIP DIN TAIL} bar TAIL pitch 1.0 first {DIN DIP}]]
set stage [layout::build nectime_comp_core nectime_comp $spice $core \
    {devices {XMPK* XMNK* XMC* XMT* XMSW XML* XMR*} share {OUTP OUTN}
        alone {OUTP OUTN CLK CLKB TAIL LAT} first {DIP DIN OUTP OUTN CLK TAIL CLKB LAT CLKD}}]
# INP and INN reach only the two pair rows, so their straps are set apart by hand.
set middle [expr {max([dict get $lower width], [dict get $stage width]) / 2}]
lassign [layout::stack nectime_comp [list [list $lower] [list $upper mirror] [list $stage]] \
    {VDD VSS CLK INP INN OUTP OUTN} [list INP [expr {$middle - 3.0}] INN [expr {$middle + 3.0}]]] width height
puts [format "nectime_comp: %.2f um x %.2f um" $width $height]
save nectime_comp
gds write nectime_comp
quit -noprompt
