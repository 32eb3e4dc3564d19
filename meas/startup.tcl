namespace eval startup {}

# One dict per whole window of length period from start: end, min, max, mean
# and duty (fraction of samples above threshold). Samples are taken as uniform.
proc startup::windows {times values period threshold {start {}}} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "startup: need matching time and value lists of two or more"
    }
    if {$period <= 0} {
        error "startup: period must be positive"
    }
    if {$start eq ""} {
        set start [lindex $times 0]
    }
    set last [lindex $times end]
    set slack [expr {1e-6 * $period}]

    set result {}
    set i 0
    while {$i < $count && [lindex $times $i] < $start - $slack} {
        incr i
    }
    set end [expr {$start + $period}]
    while {$end <= $last + $slack} {
        set low Inf
        set high -Inf
        set sum 0.0
        set above 0
        set n 0
        while {$i < $count && [lindex $times $i] < $end - $slack} {
            set x [lindex $values $i]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            set sum [expr {$sum + $x}]
            if {$x > $threshold} {
                incr above
            }
            incr n
            incr i
        }
        if {$n == 0} {
            error "startup: window ending at $end holds no sample"
        }
        lappend result [dict create end $end min $low max $high \
            mean [expr {$sum / $n}] duty [expr {double($above) / $n}]]
        set end [expr {$end + $period}]
    }
    if {[llength $result] == 0} {
        error "startup: record shorter than one period"
    }
    return $result
}

# Earliest time after which every window is true to the end of the record;
# begin when every window is true.
proc startup::settled {ends flags {begin 0.0}} {
    if {[llength $ends] == 0 || [llength $ends] != [llength $flags]} {
        error "startup: need one flag for each window end"
    }
    if {![lindex $flags end]} {
        error "startup: the last window is not settled"
    }
    set time $begin
    foreach end $ends flag $flags {
        if {!$flag} {
            set time $end
        }
    }
    return $time
}
