namespace eval iq {}

# phase of q minus phase of i, in (-180, 180]
proc iq::phase {phase_i phase_q} {
    set difference [expr {fmod($phase_q - $phase_i, 360.0)}]
    if {$difference > 180.0} {
        set difference [expr {$difference - 360.0}]
    } elseif {$difference <= -180.0} {
        set difference [expr {$difference + 360.0}]
    }
    return $difference
}
