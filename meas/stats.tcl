namespace eval stats {
    variable min_samples 3
    variable chains {0 90 180 270}
}

# three or more finite numbers, one a sample
proc stats::check {values} {
    variable min_samples
    if {[llength $values] < $min_samples} {
        error "stats: [llength $values] samples, a statistic needs $min_samples or more"
    }
    set index 0
    foreach value $values {
        incr index
        if {![wave::number $value]} {
            error "stats: sample $index is not a finite number: '$value'"
        }
    }
}

proc stats::mean {values} {
    check $values
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation, n - 1
proc stats::sigma {values} {
    set centre [mean $values]
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + ($x - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc stats::rms {values} {
    check $values
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + $x ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# One-sided upper confidence bound of an rms about zero from count samples.
# The rms about a known centre has count degrees of freedom, not count - 1.
proc stats::rms_bound {rms count {confidence 0.95}} {
    return [expr {$rms * sqrt($count / [chi2_quantile [expr {1.0 - $confidence}] $count])}]
}

# dict of count, mean, sigma, rms about zero and its 95 % upper bound
proc stats::summary {values} {
    set rms [rms $values]
    set count [llength $values]
    return [dict create count $count mean [mean $values] sigma [sigma $values] \
        rms $rms bound [rms_bound $rms $count]]
}

# log of the gamma function for x > 0, Lanczos with g = 7
proc stats::log_gamma {x} {
    if {![wave::number $x] || $x <= 0} {
        error "stats: log_gamma needs a positive number: '$x'"
    }
    if {$x < 0.5} {
        return [expr {[log_gamma [expr {$x + 1.0}]] - log($x)}]
    }
    set coefficients {
        0.99999999999980993 676.5203681218851 -1259.1392167224028
        771.32342877765313 -176.61502916214059 12.507343278686905
        -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7
    }
    set z [expr {$x - 1.0}]
    set sum [lindex $coefficients 0]
    for {set i 1} {$i < 9} {incr i} {
        set sum [expr {$sum + [lindex $coefficients $i] / ($z + $i)}]
    }
    set t [expr {$z + 7.5}]
    return [expr {0.5 * log(2.0 * acos(-1)) + ($z + 0.5) * log($t) - $t + log($sum)}]
}

# regularised lower incomplete gamma P(a, x): the series below a + 1, the
# continued fraction (modified Lentz) above
proc stats::gamma_p {a x} {
    if {$a <= 0 || $x < 0} {
        error "stats: gamma_p needs a > 0 and x >= 0: $a $x"
    }
    if {$x == 0} {
        return 0.0
    }
    set scale [expr {exp($a * log($x) - $x - [log_gamma $a])}]

    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n < 1000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-16} {
                return [expr {$sum * $scale}]
            }
        }
        error "stats: gamma_p series does not converge at a = $a, x = $x"
    }

    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set fraction $d
    for {set n 1} {$n < 1000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} {
            set d $tiny
        }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} {
            set c $tiny
        }
        set d [expr {1.0 / $d}]
        set step [expr {$d * $c}]
        set fraction [expr {$fraction * $step}]
        if {abs($step - 1.0) < 1e-16} {
            return [expr {1.0 - $scale * $fraction}]
        }
    }
    error "stats: gamma_p fraction does not converge at a = $a, x = $x"
}

# x with P(chi-square with dof degrees of freedom < x) = p, by bisection
proc stats::chi2_quantile {p dof} {
    if {![wave::number $p] || $p <= 0 || $p >= 1} {
        error "stats: a quantile needs 0 < p < 1: '$p'"
    }
    if {![string is integer -strict $dof] || $dof < 1} {
        error "stats: degrees of freedom must be a positive whole number: '$dof'"
    }
    set a [expr {$dof / 2.0}]
    set low 0.0
    set high [expr {$dof + 10.0 * sqrt(2.0 * $dof) + 10.0}]
    while {[gamma_p $a [expr {$high / 2.0}]] < $p} {
        set high [expr {2.0 * $high}]
    }
    for {set n 0} {$n < 200 && $high - $low > 1e-13 * $high} {incr n} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[gamma_p $a [expr {$middle / 2.0}]] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# mean direction of angles in degrees, in [0, 360)
proc stats::circular_mean {angles} {
    check $angles
    lassign [iq::circular $angles] mean length
    if {$length < 1e-9} {
        error "stats: angles spread evenly round the circle have no mean"
    }
    return $mean
}

# sample sigma of each angle's wrapped deviation from the circular mean
proc stats::circular_sigma {angles} {
    set centre [circular_mean $angles]
    return [sigma [lmap angle $angles {iq::wrap [expr {$angle - $centre}]}]]
}

# I/Q figures of one node in degrees from a dict chain -> {rise fall}, positive
# when Q is late: 50 is the skew of a 50 % duty LO at the node, 25 the error of a
# 25 % LO built from two adjacent phases.
proc stats::quadrature {edges} {
    variable chains
    set rise_0 [lindex [chain_edges $edges 0] 0]
    foreach chain $chains {
        lassign [chain_edges $edges $chain] rise fall
        set a [iq::wrap [expr {$rise - $chain - $rise_0}]]
        set b [iq::wrap [expr {$fall - $chain - 180.0 - $rise_0}]]
        set delay($chain) [expr {($a + $b) / 2.0}]
        set width($chain) [expr {($b - $a) / 2.0}]
    }
    return [dict create \
        50 [expr {($delay(90) + $delay(270) - $delay(0) - $delay(180)) / 2.0}] \
        25 [expr {($width(0) + $width(180) - $width(90) - $width(270)) / 2.0}]]
}

proc stats::chain_edges {edges chain} {
    if {![dict exists $edges $chain]} {
        error "stats: no edges of chain $chain"
    }
    set pair [dict get $edges $chain]
    if {[llength $pair] != 2 || ![wave::number [lindex $pair 0]] || ![wave::number [lindex $pair 1]]} {
        error "stats: edges of chain $chain are not two numbers: '$pair'"
    }
    return $pair
}
