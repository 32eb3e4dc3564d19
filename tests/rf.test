package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rf.tcl]

proc near {got want tolerance} {
    foreach g $got w $want {
        if {abs($g - $w) > $tolerance} {
            return "$got against $want"
        }
    }
    return ok
}

# flatten S-parameter sets for comparison
proc flat {sets} {
    return [concat {*}$sets]
}

test rf-1.1 {-40 dBm emf} -body {
    near [rf::dbm 8.94427191e-3] -40.0 1e-6
} -result ok
test rf-1.2 {0 dBm emf is 0.894 V peak} -body {
    near [rf::emf 0] 0.894427191 1e-9
} -result ok
test rf-1.3 {round trip} -body {
    near [rf::dbm [rf::emf -17.5]] -17.5 1e-9
} -result ok
test rf-1.4 {gain against e/2} -body {
    near [rf::gain_db 0.1 0.05] 12.0411998 1e-6
} -result ok

test rf-2.1 {matched input} -body {
    expr {[rf::s11_db 100 0] < -40}
} -result 1
test rf-2.2 {50 ohm input} -body {
    near [rf::s11_db 50 0] -9.5424251 1e-6
} -result ok
test rf-2.3 {inductive input} -body {
    near [rf::s11_db 100 100] -6.9897000 1e-6
} -result ok
test rf-2.4 {50 ohm reference} -body {
    expr {[rf::s11_db 50 0 50] < -40}
} -result 1

set band {5.15e9 5.25e9 5.35e9 6e9}
test rf-3.1 {worst s11 first in the list} -body {
    near [rf::s11_worst $band {50 100 90 0} {0 0 0 0} 5.15e9 5.35e9] {-9.5424251 5.15e9} 1e-6
} -result ok
test rf-3.2 {worst s11 last in the list} -body {
    near [rf::s11_worst $band {90 100 50 0} {0 0 0 0} 5.15e9 5.35e9] {-9.5424251 5.35e9} 1e-6
} -result ok
test rf-3.3 {no point in band} -body {
    rf::s11_worst $band {50 100 90 0} {0 0 0 0} 1e9 2e9
} -returnCodes error -match glob -result {*no frequency point*}
test rf-3.4 {lists of unequal length} -body {
    rf::s11_worst $band {50 100 90} {0 0 0 0} 5.15e9 5.35e9
} -returnCodes error -match glob -result {*differ*}

# shunt 50 ohm: s11 = -1/3, s21 = 2/3
test rf-4.1 {shunt resistor from z} -body {
    near [flat [rf::s_from_z {50 0} {50 0} {50 0} {50 0}]] \
        {-0.3333333 0 0.6666667 0 0.6666667 0 -0.3333333 0} 1e-6
} -result ok
# series 50 ohm: s11 = +1/3, s21 = 2/3
test rf-4.2 {series resistor from y} -body {
    near [flat [rf::s_from_y {0.02 0} {-0.02 0} {-0.02 0} {0.02 0}]] \
        {0.3333333 0 0.6666667 0 0.6666667 0 0.3333333 0} 1e-6
} -result ok
# tee of 10, 10 and 100 ohm, and its admittance matrix
test rf-4.3 {tee from z} -body {
    near [flat [rf::s_from_z {110 0} {100 0} {100 0} {110 0}]] \
        {-0.0256410 0 0.6410256 0 0.6410256 0 -0.0256410 0} 1e-6
} -result ok
test rf-4.4 {tee from y agrees} -body {
    set y11 [expr {110.0 / 2100}]
    set y12 [expr {-100.0 / 2100}]
    near [flat [rf::s_from_y [list $y11 0] [list $y12 0] [list $y12 0] [list $y11 0]]] \
        {-0.0256410 0 0.6410256 0 0.6410256 0 -0.0256410 0} 1e-6
} -result ok

set passive [rf::s_from_z {110 0} {100 0} {100 0} {110 0}]
set active {{0.5 0} {0.3 0} {4 0} {0.5 0}}
test rf-5.1 {passive tee is stable} -body {
    near [rf::mu {*}$passive] 2.2352941 1e-6
} -result ok
test rf-5.2 {amplifier with feedback is not} -body {
    near [rf::mu {*}$active] 0.3448276 1e-6
} -result ok
test rf-5.3 {unilateral amplifier} -body {
    near [rf::mu {0.5 0} {0 0} {5 0} {0.5 0}] 2.0 1e-9
} -result ok
test rf-5.4 {least mu first in the list} -body {
    near [rf::mu_min {1e9 2e9} [list $active $passive]] {0.3448276 1e9} 1e-6
} -result ok
test rf-5.5 {least mu last in the list} -body {
    near [rf::mu_min {1e9 2e9} [list $passive $active]] {0.3448276 2e9} 1e-6
} -result ok
test rf-5.6 {one set for each frequency} -body {
    rf::mu_min {1e9 2e9} [list $passive]
} -returnCodes error -match glob -result {*each frequency*}


# parallel rlc: r 200 ohm, l 1 nh, c 0.92 pf, so q = r sqrt(c/l) = 6.066
proc tank {r l c frequencies} {
    set result {}
    foreach f $frequencies {
        set w [expr {2 * acos(-1) * $f}]
        set g [expr {1.0 / $r}]
        set b [expr {$w * $c - 1.0 / ($w * $l)}]
        lappend result [expr {1.0 / sqrt($g * $g + $b * $b)}]
    }
    return $result
}

set sweep {}
for {set k 0} {$k <= 2000} {incr k} {
    lappend sweep [expr {1e9 + $k * 5e6}]
}

test rf-9.1 {loaded q of a known tank} -body {
    format %.2f [rf::loaded_q $sweep [tank 200.0 1e-9 0.92e-12 $sweep]]
} -result 6.07

test rf-9.2 {half the resistance halves the q} -body {
    format %.2f [rf::loaded_q $sweep [tank 100.0 1e-9 0.92e-12 $sweep]]
} -result 3.03

test rf-9.3 {the sweep read backwards gives the same q} -body {
    format %.2f [rf::loaded_q [lreverse $sweep] [lreverse [tank 200.0 1e-9 0.92e-12 $sweep]]]
} -result 6.07

test rf-9.4 {a peak at the edge of the sweep fails} -body {
    set short [lrange $sweep 0 700]
    rf::loaded_q $short [tank 20000.0 1e-9 0.92e-12 $short]
} -returnCodes error -match glob -result {*does not fall 3 dB*}

cleanupTests
