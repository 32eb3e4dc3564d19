package require math::complexnumbers

namespace eval rf {
    namespace import ::math::complexnumbers::complex ::math::complexnumbers::conj \
        ::math::complexnumbers::mod
    namespace eval c {
        namespace import ::math::complexnumbers::+ ::math::complexnumbers::- \
            ::math::complexnumbers::* ::math::complexnumbers::/
    }
    variable floor_db -300.0
}

# Available power of a differential emf of peak e behind 100 ohm
proc rf::dbm {emf} {
    if {$emf <= 0} {
        error "rf: emf must be positive"
    }
    set rms [expr {$emf / sqrt(2.0)}]
    return [expr {10.0 * log10($rms * $rms / 400.0 / 1e-3)}]
}

proc rf::emf {dbm} {
    return [expr {sqrt(2.0) * sqrt(400.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Conversion gain against e/2, the voltage across a matched input
proc rf::gain_db {amplitude emf} {
    if {$amplitude <= 0 || $emf <= 0} {
        error "rf: amplitude and emf must be positive"
    }
    return [expr {20.0 * log10($amplitude / ($emf / 2.0))}]
}

proc rf::db {magnitude} {
    variable floor_db
    if {$magnitude <= 0} {
        return $floor_db
    }
    return [expr {max($floor_db, 20.0 * log10($magnitude))}]
}

proc rf::s11_db {real imaginary {reference 100.0}} {
    set z [complex $real $imaginary]
    set z0 [complex $reference 0.0]
    set denominator [c::+ $z $z0]
    if {[mod $denominator] == 0} {
        error "rf: input impedance is -$reference ohm"
    }
    return [db [mod [c::/ [c::- $z $z0] $denominator]]]
}

# Returns {s11_db freq} of the largest S11 with freq inside [low, high]
proc rf::s11_worst {freqs reals imaginaries low high {reference 100.0}} {
    set count [llength $freqs]
    if {$count != [llength $reals] || $count != [llength $imaginaries]} {
        error "rf: frequency, real and imaginary lists differ in length"
    }
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    set worst {}
    foreach f $freqs re $reals im $imaginaries {
        if {$f < $low - $slack || $f > $high + $slack} {
            continue
        }
        set s11 [s11_db $re $im $reference]
        if {$worst eq "" || $s11 > [lindex $worst 0]} {
            set worst [list $s11 $f]
        }
    }
    if {$worst eq ""} {
        error "rf: no frequency point in $low to $high"
    }
    return $worst
}

# Two-port S-parameters from Z or Y. Arguments and results are complex {re im}
# lists, and the results come back as {s11 s12 s21 s22}.
proc rf::s_from_z {z11 z12 z21 z22 {reference 50.0}} {
    set one [complex 1.0 0.0]
    foreach name {z11 z12 z21 z22} {
        set $name [c::/ [set $name] [complex $reference 0.0]]
    }
    set cross [c::* $z12 $z21]
    set delta [c::- [c::* [c::+ $z11 $one] [c::+ $z22 $one]] $cross]
    set s11 [c::/ [c::- [c::* [c::- $z11 $one] [c::+ $z22 $one]] $cross] $delta]
    set s22 [c::/ [c::- [c::* [c::+ $z11 $one] [c::- $z22 $one]] $cross] $delta]
    set s12 [c::/ [c::* [complex 2.0 0.0] $z12] $delta]
    set s21 [c::/ [c::* [complex 2.0 0.0] $z21] $delta]
    return [list $s11 $s12 $s21 $s22]
}

proc rf::s_from_y {y11 y12 y21 y22 {reference 50.0}} {
    set one [complex 1.0 0.0]
    foreach name {y11 y12 y21 y22} {
        set $name [c::* [set $name] [complex $reference 0.0]]
    }
    set cross [c::* $y12 $y21]
    set delta [c::- [c::* [c::+ $one $y11] [c::+ $one $y22]] $cross]
    set s11 [c::/ [c::+ [c::* [c::- $one $y11] [c::+ $one $y22]] $cross] $delta]
    set s22 [c::/ [c::+ [c::* [c::+ $one $y11] [c::- $one $y22]] $cross] $delta]
    set s12 [c::/ [c::* [complex -2.0 0.0] $y12] $delta]
    set s21 [c::/ [c::* [complex -2.0 0.0] $y21] $delta]
    return [list $s11 $s12 $s21 $s22]
}

# Edwards-Sinsky mu factor, seen from port 1
proc rf::mu {s11 s12 s21 s22} {
    set delta [c::- [c::* $s11 $s22] [c::* $s12 $s21]]
    set numerator [expr {1.0 - [mod $s11] ** 2}]
    set denominator [expr {[mod [c::- $s22 [c::* $delta [conj $s11]]]] + [mod [c::* $s12 $s21]]}]
    if {$denominator == 0} {
        error "rf: mu is undefined for this two-port"
    }
    return [expr {$numerator / $denominator}]
}

# Returns {mu freq} of the least mu; sets is a list of {s11 s12 s21 s22}
proc rf::mu_min {freqs sets} {
    if {[llength $freqs] == 0 || [llength $freqs] != [llength $sets]} {
        error "rf: need one S-parameter set for each frequency"
    }
    set least {}
    foreach f $freqs s $sets {
        set value [mu {*}$s]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $f]
        }
    }
    return $least
}

# loaded Q from the -3 dB points of an impedance magnitude on either side of its
# peak, with linear interpolation between points
proc rf::loaded_q {freqs magnitudes} {
    set count [llength $freqs]
    if {$count < 3 || $count != [llength $magnitudes]} {
        error "rf: need one magnitude for each of three or more frequencies"
    }
    set top 0
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $magnitudes $k] > [lindex $magnitudes $top]} {
            set top $k
        }
    }
    set level [expr {[lindex $magnitudes $top] / sqrt(2.0)}]
    set edges {}
    foreach direction {-1 1} {
        set k $top
        while {[lindex $magnitudes $k] > $level} {
            incr k $direction
            if {$k < 0 || $k >= $count} {
                error "rf: the impedance does not fall 3 dB on both sides of its peak"
            }
        }
        set inner [expr {$k - $direction}]
        set f0 [lindex $freqs $inner]
        set f1 [lindex $freqs $k]
        set m0 [lindex $magnitudes $inner]
        set m1 [lindex $magnitudes $k]
        lappend edges [expr {$f0 + ($level - $m0) * ($f1 - $f0) / ($m1 - $m0)}]
    }
    lassign $edges low high
    return [expr {sqrt($low * $high) / abs($high - $low)}]
}
