namespace eval noise {
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable source 100.0
}

# DSB noise factor of the held estimate, linear
proc noise::factor {f_rf n_bb gain} {
    variable boltzmann
    variable t0
    variable source
    if {$f_rf < 1 || $n_bb < 0 || $gain <= 0} {
        error "noise: need f_rf >= 1, n_bb >= 0 and gain > 0"
    }
    set folding [expr {acos(-1) ** 2 / 8.0}]
    return [expr {$folding * $f_rf + $n_bb / (2.0 * $boltzmann * $t0 * $source * $gain ** 2)}]
}

proc noise::estimate {f_rf n_bb gain} {
    return [expr {10.0 * log10([factor $f_rf $n_bb $gain])}]
}

# thermal density of the two on switches at the differential output, V^2/Hz
proc noise::switch_density {temp_c ron} {
    variable boltzmann
    if {$ron < 0 || $temp_c < -273.15} {
        error "noise: bad temperature or resistance"
    }
    return [expr {2.0 * 4.0 * $boltzmann * ($temp_c + 273.15) * $ron}]
}

# mean of linear factors, in dB
proc noise::average {factors} {
    if {[llength $factors] == 0} {
        error "noise: no factors to average"
    }
    set sum 0.0
    foreach factor $factors {
        if {![wave::number $factor] || $factor < 1} {
            error "noise: '$factor' is not a noise factor"
        }
        set sum [expr {$sum + $factor}]
    }
    return [expr {10.0 * log10($sum / [llength $factors])}]
}

# Source resistors at the output against their thermal noise at t0 through the
# gain from the input source. The bench stops when they disagree by more than
# the tolerance, because a simulator that changes how it takes a resistor's
# noise temperature would move every noise figure silently.
proc noise::source_ratio {densities sources resistance {tolerance 0.02}} {
    variable boltzmann
    variable t0
    foreach name [list onoise_spectrum inoise_spectrum {*}$sources] {
        if {![dict exists $densities $name]} {
            error "noise: no $name"
        }
    }
    set input [dict get $densities inoise_spectrum]
    if {$input <= 0 || $resistance <= 0} {
        error "noise: need a positive input noise and source resistance"
    }
    set gain [expr {([dict get $densities onoise_spectrum] / $input) ** 2}]
    set measured 0.0
    foreach name $sources {
        set measured [expr {$measured + [dict get $densities $name] ** 2}]
    }
    set expected [expr {[llength $sources] * 4.0 * $boltzmann * $t0 * $resistance * $gain}]
    set ratio [expr {$measured / $expected}]
    if {abs($ratio - 1.0) > $tolerance} {
        error [format "noise: the source term is %.4f of 4kT0R at %.0f K" $ratio $t0]
    }
    return $ratio
}
