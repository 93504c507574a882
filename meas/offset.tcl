source [file join [file dirname [info script]] search.tcl]

if {[catch {
    set trip [search::trip [search::read [lindex $argv 0]]]
    puts [format "vos_mv = %.5f" [expr {1000 * $trip}]]
} message]} {
    puts stderr "offset.tcl: $message"
    exit 1
}
