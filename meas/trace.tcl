namespace eval trace {}

# READ A WRDATA TABLE
# The deck writes it with wr_singlescale and wr_vecnames after linearize, so the
# first row names the columns and every other row holds one number per column.
proc trace::read {path columns} {
    if {![file readable $path]} {
        error "trace $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle

    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} {
        error "trace $path has no header row starting with time"
    }
    foreach name [list time {*}$columns] {
        set where [lsearch -exact $names $name]
        if {$where < 0} {
            error "trace $path has no column $name"
        }
        set index($name) $where
        set table($name) {}
    }

    set count 0
    foreach line [lrange $lines 1 end] {
        incr count
        if {[llength $line] != [llength $names]} {
            error "trace $path row $count has [llength $line] fields, not [llength $names]"
        }
        foreach name [array names index] {
            set value [lindex $line $index($name)]
            if {![string is double -strict $value]} {
                error "trace $path row $count holds '$value' in column $name"
            }
            lappend table($name) $value
        }
    }
    if {$count < 2} {
        error "trace $path holds no samples"
    }
    set times $table(time)
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] <= [lindex $times [expr {$i - 1}]]} {
            error "trace $path time does not increase at row [expr {$i + 1}]"
        }
    }
    return [array get table]
}

# VALUE AT A TIME
proc trace::at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the trace"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# CROSSINGS OF A LEVEL
# Returns the interpolated times at which the signal crosses level in the
# given direction (rise or fall) between from and to.
proc trace::crossings {times values level direction {from -inf} {to inf}} {
    set found {}
    set previous [lindex $values 0]
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set value [lindex $values $i]
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            set time [expr {$t0 + ($t1 - $t0) * ($level - $previous) / ($value - $previous)}]
            if {$time >= $from && $time <= $to} {
                lappend found $time
            }
        }
        set previous $value
    }
    return $found
}

# LOGIC LEVEL THRESHOLD
# Half the swing of the clock column, which the bench drives rail to rail.
proc trace::threshold {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low < 0.5} {
        error "clock swing of [expr {$high - $low}] V is too small to be a clock"
    }
    return [expr {($high + $low) / 2.0}]
}

# CLOCK RISES
# Returns the logic threshold, the times of the CLK rises and the period.
proc trace::clock {table} {
    set level [threshold [dict get $table clk]]
    set rises [crossings [dict get $table time] [dict get $table clk] $level rise]
    if {[llength $rises] < 2} {
        error "trace holds [llength $rises] clock rises, fewer than two"
    }
    return [list $level $rises [expr {[lindex $rises 1] - [lindex $rises 0]}]]
}
