if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/model/parameters.tcl RUN_FOLDER DESCRIPTION"
    exit 1
}
lassign $argv folder description
set root [file normalize [file join [file dirname [info script]] .. ..]]
set lines [list "# Model parameters from the model bench (ps, V), $description." \
    "# Written by benches/model/parameters.tcl from $folder."]
foreach corner {tt ss_hot ss_cold ff_cold} {
    set path [file join $folder $corner model_parameters.txt]
    if {![file readable $path]} {
        puts stderr "parameters: $path is missing"
        exit 1
    }
    set handle [open $path r]
    set pairs {}
    foreach line [split [string trim [read $handle]] "\n"] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            puts stderr "parameters: $path holds '$line'"
            exit 1
        }
        lappend pairs {*}$line
    }
    close $handle
    lappend lines "corner $corner $pairs"
}
set handle [open [file join $root model parameters.txt] w]
puts $handle [join $lines "\n"]
close $handle
