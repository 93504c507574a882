package require tcltest 2.5

tcltest::configure -testdir [file join [file dirname [file normalize [info script]]] meas] -singleproc 1 {*}$argv
set failed [tcltest::runAllTests]
exit [expr {$failed ? 1 : 0}]
