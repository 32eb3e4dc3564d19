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
