namespace eval dft {
    variable min_points 8
    variable step_tolerance 0.01
}

# Returns {amplitude phase_deg} of A cos(2 pi f t + phi) over exactly periods
# whole periods from start. Ends that fall between samples are interpolated.
proc dft::bin {times values freq start periods} {
    variable min_points
    variable step_tolerance

    set count [llength $times]
    if {$count != [llength $values]} {
        error "dft: [llength $values] values for $count times"
    }
    if {$count < 2} {
        error "dft: record too short"
    }
    if {$freq <= 0 || $periods <= 0} {
        error "dft: frequency and periods must be positive"
    }

    set first [lindex $times 0]
    set last [lindex $times end]
    set step [expr {($last - $first) / ($count - 1)}]
    if {$step <= 0} {
        error "dft: times do not rise"
    }
    for {set i 1} {$i < $count} {incr i} {
        set delta [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
        if {abs($delta - $step) > $step_tolerance * $step} {
            error "dft: sampling is not uniform near t = [lindex $times $i]"
        }
    }
    if {1.0 / ($freq * $step) < $min_points} {
        error "dft: fewer than $min_points points per period"
    }

    set stop [expr {$start + $periods / $freq}]
    set slack [expr {1e-6 * $step}]
    if {$start < $first - $slack || $stop > $last + $slack} {
        error "dft: window $start to $stop runs past the record $first to $last"
    }

    # samples inside the window, with interpolated ends
    set lower [expr {max(0, int(floor(($start - $first) / $step)))}]
    set upper [expr {min($count - 1, int(ceil(($stop - $first) / $step)))}]
    set points [list [list $start [sample $times $values $start $lower]]]
    for {set i $lower} {$i <= $upper} {incr i} {
        set t [lindex $times $i]
        if {$t > $start && $t < $stop} {
            lappend points [list $t [lindex $values $i]]
        }
    }
    lappend points [list $stop [sample $times $values $stop [expr {max(0, $upper - 1)}]]]

    # trapezoid of x cos and x sin
    set omega [expr {2.0 * acos(-1) * $freq}]
    set in_phase 0.0
    set quadrature 0.0
    set previous {}
    foreach point $points {
        lassign $point t x
        set c [expr {$x * cos($omega * $t)}]
        set s [expr {$x * sin($omega * $t)}]
        if {$previous ne ""} {
            lassign $previous t0 c0 s0
            set in_phase [expr {$in_phase + 0.5 * ($t - $t0) * ($c + $c0)}]
            set quadrature [expr {$quadrature + 0.5 * ($t - $t0) * ($s + $s0)}]
        }
        set previous [list $t $c $s]
    }
    set length [expr {$stop - $start}]
    set a [expr {2.0 * $in_phase / $length}]
    set b [expr {-2.0 * $quadrature / $length}]
    set amplitude [expr {hypot($a, $b)}]
    set phase [expr {atan2($b, $a) * 180.0 / acos(-1)}]
    return [list $amplitude $phase]
}

# linear interpolation at t, searching from index hint
proc dft::sample {times values t hint} {
    set count [llength $times]
    set i [expr {min(max($hint, 0), $count - 2)}]
    while {$i < $count - 2 && [lindex $times [expr {$i + 1}]] < $t} {
        incr i
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set x0 [lindex $values $i]
    set x1 [lindex $values [expr {$i + 1}]]
    return [expr {$x0 + ($x1 - $x0) * ($t - $t0) / ($t1 - $t0)}]
}
