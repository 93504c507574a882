namespace eval ngspice {}

# BATCH RUN
# ngspice in batch mode in the run folder, its log beside the deck. The shell's own times
# give the child's CPU time, which is returned in seconds.
proc ngspice::run {dir deck log} {
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1; status=\$?; times; exit \$status"} output]} {
        error "ngspice failed on $deck; see [file join $dir $log]"
    }
    set children [lindex [split [string trim $output] "\n"] end]
    set seconds 0.0
    foreach part [lrange $children 0 1] {
        if {![regexp {^(\d+)m([\d.]+)s$} $part - minutes rest]} {
            error "cannot read the CPU time of $deck from '$children'"
        }
        set seconds [expr {$seconds + 60 * $minutes + $rest}]
    }
    return $seconds
}
