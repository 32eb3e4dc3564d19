package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] meas loop.tcl]

# an ideal inverting loop of gain a gives vv = 1/(1+a), iv = 0, vi = 0, ii = 1
proc ideal {a} {
    set one [loop::complex 1.0 0.0]
    set vv [loop::c::/ $one [loop::c::+ $one $a]]
    return [loop::tian $vv [loop::complex 0.0 0.0] [loop::complex 0.0 0.0] $one]
}

proc single_pole {gain pole frequencies} {
    set result {}
    foreach f $frequencies {
        lappend result [loop::c::/ [loop::complex $gain 0.0] [loop::complex 1.0 [expr {$f / $pole}]]]
    }
    return $result
}

proc two_pole {gain pole1 pole2 frequencies} {
    set result {}
    foreach f $frequencies {
        set d [loop::c::* [loop::complex 1.0 [expr {$f / $pole1}]] [loop::complex 1.0 [expr {$f / $pole2}]]]
        lappend result [loop::c::/ [loop::complex $gain 0.0] $d]
    }
    return $result
}

set grid {}
for {set k 0} {$k <= 400} {incr k} {
    lappend grid [expr {1e6 * 10 ** ($k / 100.0)}]
}

test loop-1.1 {tian gives back a real loop gain} -body {
    lmap part [ideal [loop::complex 10.0 0.0]] {format %.6f $part}
} -result {10.000000 0.000000}

test loop-1.2 {tian keeps the phase of a complex loop gain} -body {
    lmap part [ideal [loop::complex 3.0 -4.0]] {format %.6f $part}
} -result {3.000000 -4.000000}

test loop-1.3 {a probe that measures nothing fails} -body {
    loop::tian {0.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}
} -returnCodes error -match glob -result {*no loop gain*}

# gain 10, pole 10 mhz: unity at 99.5 mhz, phase -84.26 deg
test loop-2.1 {single pole margin} -body {
    lassign [loop::margin $grid [single_pole 10.0 1e7 $grid]] margin unity
    list [format %.1f $margin] [format %.3g $unity]
} -result {95.7 9.95e+07}

# gain 100, poles 1 mhz and 100 mhz: the second pole takes about 38 deg
test loop-2.2 {two poles take more margin} -body {
    lassign [loop::margin $grid [two_pole 100.0 1e6 1e8 $grid]] margin
    expr {$margin > 45 && $margin < 60}
} -result 1

test loop-2.3 {unwrapping a phase that passes -180} -body {
    set gains {}
    foreach f $grid {
        set d [loop::c::* [loop::c::* [loop::complex 1.0 [expr {$f / 1e6}]] [loop::complex 1.0 [expr {$f / 2e6}]]] [loop::complex 1.0 [expr {$f / 3e6}]]]
        lappend gains [loop::c::/ [loop::complex 100.0 0.0] $d]
    }
    lassign [loop::margin $grid $gains] margin
    expr {$margin < 0}
} -result 1

test loop-3.1 {a loop that never reaches unity fails} -body {
    loop::margin $grid [single_pole 1e6 1e12 $grid]
} -returnCodes error -match glob -result {*never falls*}

test loop-3.2 {a loop below 1 from the start fails} -body {
    loop::margin $grid [single_pole 0.5 1e7 $grid]
} -returnCodes error -match glob -result {*below 1*}

cleanupTests
