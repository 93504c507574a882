set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/logic
}
file mkdir $work

set sources {model/nectime_model.sv rtl/nectime_enc.sv}
set benches {
    nectime_enc_tb       failures
    nectime_enc_reset_tb unknowns
}

# A bench that fails to build, stops or ends without $finish prints no figure of its own
# here, and the command exits non-zero.
set status 0
foreach {bench figure} $benches {
    set image [file join $work $bench.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image tb/$bench.sv {*}$sources 2>@1} log]} {
        puts $log
        puts stderr "logic: $bench did not compile"
        set status 1
        continue
    }

    set problem ""
    if {[catch {exec vvp -n $image 2>@1} log]} {
        set problem "$bench stopped before its end"
    } elseif {![regexp {\$finish called} $log]} {
        set problem "$bench ended without \$finish"
    } elseif {[regexp -all -line "^$figure = \\d+\$" $log] != 1} {
        set problem "$bench printed no single $figure figure"
    }

    if {$problem eq ""} {
        puts $log
    } else {
        regsub -all -line {^(\w+) = } $log {\1 (withheld) } log
        puts $log
        puts stderr "logic: $problem"
        set status 1
    }
}
exit $status
