# Writes doc/corners.md from the track bench at the four corners.
# Run from the project root: make corners

set corners {tt ss_hot ss_cold ff_cold}
set command [list signoff sim signoff/nectime.toml track --corner [join $corners ,] -j 4 --out build/corners]
set text [exec {*}$command 2>@1]

set names {tau_ps t_d_ps ratio tdec50_ps launch_ps tap_50mv tap_1mv tap16_tend_ns}
foreach corner $corners {
    if {![regexp -line "^track $corner: (.*)$" $text -> line]} {
        error "no track figures at $corner:\n$text"
    }
    foreach name $names {
        if {![regexp "(?:^|, )$name=(\[-0-9.e+]+)" $line -> value]} {
            error "no $name at $corner: $line"
        }
        set figure($corner,$name) $value
    }
    set figure($corner,q16_tend_ns) "every zero cycle decided"
    if {[regexp "(?:^|, )q16_tend_ns=(\[-0-9.e+]+)" $line -> value]} {
        set figure($corner,q16_tend_ns) [format %.4g $value]
    }
}

puts "# Tracking across corners"
puts ""
puts "Schematic with estimated wire loads, made by `[join $command { }]` (`make corners`)."
puts "tau is fitted from the decision times (CLK to DONE) over 1 to 50 mV of both polarities. t_d is"
puts "the mean tap delay from tap 1 to tap 16. The landing taps are the most taps passed at 50 mV and"
puts "at 1 mV by either polarity. The strobe margins are TEND after tap 16 (every cycle) and after"
puts "Q16 (in a zero-input cycle that had not decided by then)."
puts ""
puts "| Corner | tau (ps) | t_d (ps) | tau/t_d | CLK to DONE at 50 mV (ps) | launch (ps) | tap at 50 mV | tap at 1 mV | tap 16 to TEND (ns) | Q16 to TEND (ns) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    set row "| $corner |"
    foreach name $names {
        append row " [format %.4g $figure($corner,$name)] |"
    }
    append row " $figure($corner,q16_tend_ns) |"
    puts $row
}
puts ""
set low [tcl::mathfunc::min {*}[lmap corner $corners {set figure($corner,ratio)}]]
set high [tcl::mathfunc::max {*}[lmap corner $corners {set figure($corner,ratio)}]]
set late [lmap corner $corners {expr {$figure($corner,tap_1mv) > 13 ? $corner : [continue]}}]
puts [format "The ratio spans %.2f to %.2f (window 1.8 to 3.5, spread at most 1.7)." $low $high]
if {$low < 1.8 || $high > 3.5 || $high - $low > 1.7} {
    puts "The ratio leaves its window at some corner."
}
if {[llength $late]} {
    puts "1 mV lands past tap 13 at [join $late {, }]."
}
