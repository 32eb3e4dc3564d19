namespace eval gate {
    variable spacing_tolerance 0.25
    variable min_coherence 0.95
}

proc gate::finite {name value} {
    if {![wave::number $value]} {
        error "gate: $name is not a finite number: '$value'"
    }
}

# {time rising} of each crossing of level, interpolated between samples
proc gate::crossings {times values level} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "gate: need matching time and value lists of two or more"
    }
    finite level $level
    foreach t $times x $values {
        finite time $t
        finite value $x
    }

    set result {}
    set t0 [lindex $times 0]
    set x0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] x1 [lrange $values 1 end] {
        if {$t1 <= $t0} {
            error "gate: times do not rise at $t1"
        }
        set above0 [expr {$x0 > $level}]
        set above1 [expr {$x1 > $level}]
        if {$above0 != $above1} {
            set t [expr {$t0 + ($t1 - $t0) * ($level - $x0) / ($x1 - $x0)}]
            lappend result [list $t $above1]
        }
        set t0 $t1
        set x0 $x1
    }
    return $result
}

# {rise fall} of every whole pulse above level that rises at or after start and
# falls by stop
proc gate::pulses {times values level period start stop} {
    variable spacing_tolerance
    window $period $start $stop

    set result {}
    set rise {}
    foreach crossing [crossings $times $values $level] {
        lassign $crossing t rising
        if {$rising} {
            set rise [expr {$t >= $start ? $t : ""}]
        } elseif {$rise ne "" && $t <= $stop} {
            lappend result [list $rise $t]
            set rise {}
        }
    }
    if {[llength $result] < 2} {
        error "gate: fewer than two whole pulses cross $level between $start and $stop"
    }

    # a glitch across the level would add a short pulse, and a wrong period would drift
    set previous {}
    foreach pulse $result {
        set rise [lindex $pulse 0]
        if {$previous ne "" && abs($rise - $previous - $period) > $spacing_tolerance * $period} {
            error "gate: pulses at $previous and $rise are not one period $period apart"
        }
        set previous $rise
    }
    return $result
}

# mean high time as a fraction of the period
proc gate::duty {pulses period} {
    set sum 0.0
    foreach pulse $pulses {
        lassign $pulse rise fall
        set sum [expr {$sum + ($fall - $rise) / $period}]
    }
    return [expr {$sum / [llength $pulses]}]
}

# phase of the pulse centres in degrees of the period, [0, 360), from t = 0
proc gate::phase {pulses period} {
    return [mean_phase [lmap pulse $pulses {expr {0.5 * [tcl::mathop::+ {*}$pulse]}}] $period "pulse centres"]
}

# circular mean of times as phases of the period, in degrees [0, 360); times that
# spread round the period, as a glitch or a wrong period makes them, fail
proc gate::mean_phase {times period what} {
    variable min_coherence
    lassign [iq::circular [lmap t $times {expr {360.0 * $t / $period}}]] mean length
    if {$length < $min_coherence} {
        error "gate: $what do not repeat at the period $period"
    }
    return $mean
}

proc gate::window {period start stop} {
    foreach name {period start stop} {
        finite $name [set $name]
    }
    if {$period <= 0 || $stop <= $start} {
        error "gate: period must be positive and the window must not be empty"
    }
}

# phase of a gate pair, the mean of the first and the second shifted by half a period
proc gate::pair {phase_first phase_second} {
    set offset [iq::wrap [expr {$phase_second - 180.0 - $phase_first}]]
    if {abs($offset) > 90.0} {
        error "gate: pair at $phase_first and $phase_second deg is not in antiphase"
    }
    return [iq::wrap [expr {$phase_first + 0.5 * $offset}]]
}

# q pair minus i pair minus 90, positive for a late q pair
proc gate::skew {phase_i phase_q} {
    return [iq::wrap [expr {$phase_q - $phase_i - 90.0}]]
}

# {skew duty_min duty_max} of the quad gates gate0 gate90 gate180 gate270 over
# start to stop: the i/q gate skew in deg at the lo and the least and largest duty
proc gate::timing {times gates level period start stop} {
    if {[llength $gates] != 4} {
        error "gate: need the four quad gates, not [llength $gates]"
    }
    set duties {}
    set phases {}
    foreach values $gates {
        set pulses [pulses $times $values $level $period $start $stop]
        lappend duties [duty $pulses $period]
        lappend phases [phase $pulses $period]
    }
    lassign $phases gate0 gate90 gate180 gate270
    return [list [skew [pair $gate0 $gate180] [pair $gate90 $gate270]] \
        [tcl::mathfunc::min {*}$duties] [tcl::mathfunc::max {*}$duties]]
}

# {rise fall}: phase in degrees, [0, 360) from t = 0, of the rising and of the
# falling crossings of level between start and stop, each the mean over the
# window's crossings of that direction
proc gate::edges {times values level period start stop} {
    window $period $start $stop
    set all [crossings $times $values $level]
    set result {}
    foreach direction {1 0} name {rising falling} {
        set found {}
        foreach crossing $all {
            lassign $crossing t rising
            if {$rising == $direction && $t >= $start && $t <= $stop} {
                lappend found $t
            }
        }
        if {[llength $found] < 2} {
            error "gate: fewer than two $name crossings of $level between $start and $stop"
        }
        lappend result [mean_phase $found $period "$name crossings"]
    }
    return $result
}
