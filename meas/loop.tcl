package require math::complexnumbers

namespace eval loop {
    namespace import ::math::complexnumbers::complex ::math::complexnumbers::mod \
        ::math::complexnumbers::arg
    namespace eval c {
        namespace import ::math::complexnumbers::+ ::math::complexnumbers::- \
            ::math::complexnumbers::* ::math::complexnumbers::/
    }
}

# Tian's probe: the voltage run gives vv and iv, the current run vi and ii,
# all complex {re im}. Returns the loop gain, positive for negative feedback.
proc loop::tian {vv iv vi ii} {
    set one [complex 1.0 0.0]
    set cross [c::- [c::* $iv $vi] [c::* $vv $ii]]
    set sum [c::+ [c::+ [c::* [complex 2.0 0.0] $cross] $vv] $ii]
    if {[mod $sum] == 0} {
        error "loop: the probe runs give no loop gain"
    }
    set inner [c::- $one [c::/ $one $sum]]
    if {[mod $inner] == 0} {
        error "loop: the loop gain is infinite"
    }
    return [c::/ [complex -1.0 0.0] $inner]
}

# Phase margin: 180 plus the phase, unwrapped from the first point, where the
# magnitude first falls through 1 (log-frequency interpolation).
proc loop::margin {frequencies gains} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "loop: need one gain for each of two or more frequencies"
    }
    set pi [expr {acos(-1)}]
    set phases {}
    set previous {}
    foreach gain $gains {
        set phase [expr {[arg $gain] * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
        set previous $phase
    }
    if {[mod [lindex $gains 0]] <= 1.0} {
        error "loop: the loop gain is below 1 at the first frequency"
    }
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set high [mod [lindex $gains [expr {$k - 1}]]]
        set low [mod [lindex $gains $k]]
        if {$low <= 1.0} {
            set f0 [expr {log10([lindex $frequencies [expr {$k - 1}]])}]
            set f1 [expr {log10([lindex $frequencies $k])}]
            set share [expr {log10($high) / (log10($high) - log10($low))}]
            set p0 [lindex $phases [expr {$k - 1}]]
            set p1 [lindex $phases $k]
            set unity [expr {10 ** ($f0 + $share * ($f1 - $f0))}]
            return [list [expr {180.0 + $p0 + $share * ($p1 - $p0)}] $unity]
        }
    }
    error "loop: the loop gain never falls through 1"
}
