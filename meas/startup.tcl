namespace eval startup {}

# One dict per whole window of length period from start: end, min, max, mean
# and duty. The mean takes the samples as uniform. The duty is the time above
# threshold over the intervals that start in the window, each crossing placed by
# linear interpolation, so that it does not move in steps of one sample.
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
        set above 0.0
        set span 0.0
        set n 0
        while {$i < $count && [lindex $times $i] < $end - $slack} {
            set x [lindex $values $i]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            set sum [expr {$sum + $x}]
            if {$i + 1 < $count} {
                set dt [expr {[lindex $times $i+1] - [lindex $times $i]}]
                set above [expr {$above + $dt * [above_fraction $x [lindex $values $i+1] $threshold]}]
                set span [expr {$span + $dt}]
            }
            incr n
            incr i
        }
        if {$n == 0 || $span <= 0} {
            error "startup: window ending at $end holds no sample interval"
        }
        lappend result [dict create end $end min $low max $high \
            mean [expr {$sum / $n}] duty [expr {$above / $span}]]
        set end [expr {$end + $period}]
    }
    if {[llength $result] == 0} {
        error "startup: record shorter than one period"
    }
    return $result
}

# part of a straight segment from x0 to x1 that lies above threshold
proc startup::above_fraction {x0 x1 threshold} {
    set high0 [expr {$x0 > $threshold}]
    set high1 [expr {$x1 > $threshold}]
    if {$high0 && $high1} {
        return 1.0
    } elseif {!$high0 && !$high1} {
        return 0.0
    }
    set crossing [expr {($threshold - $x0) / ($x1 - $x0)}]
    return [expr {$high0 ? $crossing : 1.0 - $crossing}]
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

# Receiver ready: the first time after which, in every lo period to the end of
# the record, each quad gate swings 90 % of the supply at 45 to 55 % duty, the
# quad nodes sit within 20 mV of vcm (read at the end) and the i tone lies
# within 1 dB of its last if period. Reads a record as the start-up and wake
# decks write it, with wave and dft loaded; returns ready and vcm.
proc startup::ready {data} {
    set time [wave::column $data time]
    set flo [lindex [wave::column $data v(flo_hz)] 0]
    set fif [expr {[lindex [wave::column $data v(frf_hz)] 0] - $flo}]
    set period [expr {1.0 / $flo}]
    set supply [lindex [wave::column $data v(vdd)] end]

    set gates {}
    foreach gate {gate0 gate90 gate180 gate270} {
        lappend gates [windows $time [wave::column $data v(xfe.$gate)] $period [expr {$supply / 2.0}] 0.0]
    }

    set vcm [dict get [lindex [windows $time [wave::column $data v(xfe.vcm)] $period 0.0 0.0] end] mean]
    set quads {}
    foreach node {mp mn} {
        lappend quads [windows $time [wave::column $data v(xfe.$node)] $period $vcm 0.0]
    }

    set amplitudes {}
    set count [expr {int(floor([lindex $time end] * $fif * (1 + 1e-9)))}]
    if {$count < 1} {
        error "startup: record shorter than one if period"
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend amplitudes [lindex [dft::bin $time [wave::column $data vi] $fif [expr {$k / $fif}] 1] 0]
    }
    set settled [lindex $amplitudes end]

    set ends {}
    set flags {}
    set index 0
    foreach window [lindex $gates 0] {
        set end [dict get $window end]
        set ok 1
        foreach gate $gates {
            set one [lindex $gate $index]
            set swing [expr {[dict get $one max] - [dict get $one min]}]
            set duty [dict get $one duty]
            if {$swing < 0.9 * $supply || $duty < 0.45 || $duty > 0.55} {
                set ok 0
            }
        }
        foreach node $quads {
            if {abs([dict get [lindex $node $index] mean] - $vcm) > 0.02} {
                set ok 0
            }
        }
        set k [expr {min($count - 1, int(floor($end * $fif)))}]
        set amplitude [lindex $amplitudes $k]
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $settled)) > 1.0} {
            set ok 0
        }
        lappend ends $end
        lappend flags $ok
        incr index
    }
    return [dict create ready [settled $ends $flags] vcm $vcm]
}
