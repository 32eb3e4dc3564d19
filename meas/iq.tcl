namespace eval iq {}

# an angle in degrees brought into (-180, 180]
proc iq::wrap {angle} {
    set angle [expr {fmod($angle, 360.0)}]
    if {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    } elseif {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# {mean length}: mean direction of angles in degrees, [0, 360), and the length of
# their mean unit vector, 1 when they all agree and near 0 when they spread round
proc iq::circular {angles} {
    set degree [expr {acos(-1) / 180.0}]
    set x 0.0
    set y 0.0
    foreach angle $angles {
        set x [expr {$x + cos($angle * $degree)}]
        set y [expr {$y + sin($angle * $degree)}]
    }
    return [list [expr {fmod(atan2($y, $x) / $degree + 360.0, 360.0)}] \
        [expr {hypot($x, $y) / max(1, [llength $angles])}]]
}

# phase of q minus phase of i, in (-180, 180]
proc iq::phase {phase_i phase_q} {
    return [wrap [expr {$phase_q - $phase_i}]]
}

proc iq::finite {name value} {
    if {![wave::number $value]} {
        error "iq: $name is not a finite number: '$value'"
    }
}

# Image rejection from the amplitude ratio g and the phase error e from +90:
# (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2), written as sums of squares so
# that a small error keeps its precision. An exact pair (g = 1, e = 0) has no
# image and is refused, since a simulated pair always carries some error.
proc iq::image_rejection_db {amplitude_i phase_i amplitude_q phase_q} {
    foreach name {amplitude_i phase_i amplitude_q phase_q} {
        finite $name [set $name]
    }
    foreach name {amplitude_i amplitude_q} {
        if {[set $name] <= 0} {
            error "iq: $name must be positive: [set $name]"
        }
    }

    set ratio [expr {double($amplitude_q) / $amplitude_i}]
    set phase_error [expr {([phase $phase_i $phase_q] - 90.0) * acos(-1) / 180.0}]
    set image [expr {(1.0 - $ratio) ** 2 + 4.0 * $ratio * sin($phase_error / 2.0) ** 2}]
    set wanted [expr {(1.0 - $ratio) ** 2 + 4.0 * $ratio * cos($phase_error / 2.0) ** 2}]
    if {$image == 0.0} {
        error "iq: no image from an exact pair, so no rejection figure"
    }
    return [expr {10.0 * log10($wanted / $image)}]
}
