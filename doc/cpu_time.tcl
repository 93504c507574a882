# Writes doc/cpu-time.md from the run folders of the last whole sign-off run.
# Each ngspice run is single-threaded, so its wall time (from its command file
# to its last log) is its CPU time. Run from the project root after make test.

set top build/signoff/nectime/spec
if {![file isdirectory $top]} {
    error "no sign-off run in $top"
}
set wall [lindex $argv 0]

foreach folder [glob -nocomplain -type d $top/*/*] {
    set bench [file tail [file dirname $folder]]
    set point [file tail $folder]
    # A command bench has a command log in place of the deck's.
    if {[file exists $folder/run.log.cmd]} {
        set start [file mtime $folder/run.log.cmd]
        set stop [file mtime $folder/run.log]
    } else {
        set start [file mtime $folder/command.log.cmd]
        set stop [file mtime $folder/command.log]
    }
    foreach extra {post.log command.log} {
        if {[file exists $folder/$extra]} {
            set stop [expr {max($stop, [file mtime $folder/$extra])}]
        }
    }
    set seconds [expr {$stop - $start}]
    regsub {_sample_\d+$} $point {} corner
    dict lappend runs $bench,$corner $seconds
}

puts "# CPU time"
puts ""
puts "Each bench run is one single-threaded ngspice process, so its wall time is its CPU time. The"
puts "figures come from the run folders of the last whole `signoff run signoff/nectime.toml` on this"
puts "machine (8 cores), to the second. Rows with samples give the slowest sample and the sum."
puts ""
puts "| Bench | Corner | Runs | Slowest run (s) | Sum (s) |"
puts "|---|---|---|---|---|"
foreach key [lsort [dict keys $runs]] {
    lassign [split $key ,] bench corner
    set times [dict get $runs $key]
    puts "| $bench | $corner | [llength $times] | [tcl::mathfunc::max {*}$times] | [tcl::mathop::+ {*}$times] |"
}
if {$wall ne ""} {
    puts ""
    puts "The whole CI run (.ci/run) took $wall on this machine."
}
