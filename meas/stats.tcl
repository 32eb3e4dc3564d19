package require math::statistics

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

# x with P(chi-square with dof degrees of freedom < x) = p, by bisection on the
# cdf of tcllib, which holds about 9 digits down to p = 1e-9
proc stats::chi2_quantile {p dof} {
    if {![wave::number $p] || $p <= 0 || $p >= 1} {
        error "stats: a quantile needs 0 < p < 1: '$p'"
    }
    if {![string is integer -strict $dof] || $dof < 1} {
        error "stats: degrees of freedom must be a positive whole number: '$dof'"
    }

    set low 0.0
    set high [expr {$dof + 10.0 * sqrt(2.0 * $dof) + 10.0}]
    for {set n 0} {$n < 100 && [::math::statistics::cdf-chisquare $dof $high] < $p} {incr n} {
        set low $high
        set high [expr {2.0 * $high}]
    }

    for {set n 0} {$n < 200 && $high - $low > 1e-13 * $high} {incr n} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[::math::statistics::cdf-chisquare $dof $middle] < $p} {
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
