package require tcltest 2.5

set failed 0
foreach folder {meas layout} {
    tcltest::configure -testdir [file join [file dirname [file normalize [info script]]] $folder] -singleproc 1 {*}$argv
    if {[tcltest::runAllTests]} {
        set failed 1
    }
}
exit $failed
