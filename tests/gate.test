package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
source [file join $root meas iq.tcl]
source [file join $root meas gate.tcl]

# 200 ps period from 0 to 1.2 V, 20 ps linear edges, sampled every 3 ps for 2 ns.
# With a 60 ps top the pulse crosses 0.6 V for 80 ps (40 % duty).
proc square {delay {top 60e-12} {stop 2e-9}} {
    set period 200e-12
    set edge 20e-12
    set times {}
    set values {}
    for {set n 0} {$n * 3e-12 <= $stop} {incr n} {
        set t [expr {$n * 3e-12}]
        set local [expr {fmod($t - $delay + 10 * $period, $period)}]
        if {$local < $edge} {
            set x [expr {1.2 * $local / $edge}]
        } elseif {$local < $edge + $top} {
            set x 1.2
        } elseif {$local < 2 * $edge + $top} {
            set x [expr {1.2 * (2 * $edge + $top - $local) / $edge}]
        } else {
            set x 0.0
        }
        lappend times $t
        lappend values $x
    }
    return [list $times $values]
}

proc pulses {delay {top 60e-12} {start 0.3e-9}} {
    lassign [square $delay $top] times values
    return [gate::pulses $times $values 0.6 200e-12 $start 2e-9]
}

# phase of the pulse centres in degrees, three decimals
proc phase {delay {top 60e-12}} {
    return [format %.3f [gate::phase [pulses $delay $top] 200e-12]]
}

test gate-1.1 {crossings and their direction} -body {
    lassign [square 30e-12 60e-12 0.2e-9] times values
    set result {}
    foreach crossing [gate::crossings $times $values 0.6] {
        lassign $crossing t rising
        lappend result [format %.1f [expr {$t * 1e12}]] $rising
    }
    set result
} -result {40.0 1 120.0 0}
test gate-1.2 {whole pulses inside the window} -body {
    set all [pulses 30e-12]
    list [llength $all] [format %.1f [expr {[lindex $all 0 0] * 1e12}]] \
        [format %.1f [expr {[lindex $all end 1] * 1e12}]]
} -result {8 440.0 1920.0}
test gate-1.3 {known duty} -body {
    format %.4f [gate::duty [pulses 30e-12] 200e-12]
} -result 0.4000
test gate-1.4 {wider pulse} -body {
    format %.4f [gate::duty [pulses 30e-12 110e-12] 200e-12]
} -result 0.6500
test gate-1.5 {centre from a known delay} -body {phase 30e-12} -result 144.000
test gate-1.6 {twice the delay} -body {phase 60e-12} -result 198.000
test gate-1.7 {centre holds when the pulse widens} -body {phase 5e-12 110e-12} -result 144.000
test gate-1.8 {centre past the period wraps} -body {phase 170e-12} -result 36.000

# gate0 and gate180 at 0 and 180 deg make an i pair at 0
test gate-2.1 {pair in antiphase} -body {gate::pair 0.0 180.0} -result 0.0
test gate-2.2 {either gate late moves the pair by half} -body {
    list [gate::pair 4.0 180.0] [gate::pair 0.0 184.0]
} -result {2.0 2.0}
test gate-2.3 {pair across the wrap} -body {gate::pair 358.0 182.0} -result 0.0
test gate-2.4 {pair in phase fails} -body {
    gate::pair 10.0 10.0
} -returnCodes error -match glob -result {*not in antiphase*}

test gate-3.1 {late q reads positive} -body {
    gate::skew [gate::pair 0.0 180.0] [gate::pair 95.0 275.0]
} -result 5.0
test gate-3.2 {early q reads negative} -body {
    gate::skew [gate::pair 0.0 180.0] [gate::pair 85.0 265.0]
} -result -5.0
test gate-3.3 {late i reads negative} -body {
    gate::skew [gate::pair 5.0 185.0] [gate::pair 90.0 270.0]
} -result -5.0
test gate-3.4 {either q gate late, across the wrap} -body {
    list [gate::skew [gate::pair 350.0 170.0] [gate::pair 86.0 260.0]] \
        [gate::skew [gate::pair 350.0 170.0] [gate::pair 80.0 266.0]]
} -result {3.0 3.0}
test gate-3.5 {skew from measured gates} -body {
    set phases {}
    foreach delay {30e-12 81e-12 130e-12 181e-12} {
        lappend phases [gate::phase [pulses $delay] 200e-12]
    }
    lassign $phases i_first q_first i_second q_second
    format %.3f [gate::skew [gate::pair $i_first $i_second] [gate::pair $q_first $q_second]]
} -result 1.800

# broken inputs
test gate-4.1 {a gate that never crosses} -body {
    lassign [square 30e-12] times
    gate::pulses $times [lrepeat [llength $times] 0.3] 0.6 200e-12 0.3e-9 2e-9
} -returnCodes error -match glob -result {*fewer than two whole pulses*}
test gate-4.2 {a gate above the level throughout} -body {
    lassign [square 30e-12] times
    gate::pulses $times [lrepeat [llength $times] 1.2] 0.6 200e-12 0.3e-9 2e-9
} -returnCodes error -match glob -result {*fewer than two whole pulses*}
test gate-4.3 {a non-numeric sample} -body {
    lassign [square 30e-12] times values
    gate::crossings $times [lreplace $values 40 40 abc] 0.6
} -returnCodes error -match glob -result {*value is not a finite number: 'abc'*}
test gate-4.4 {a nan sample} -body {
    lassign [square 30e-12] times values
    gate::crossings $times [lreplace $values 40 40 nan] 0.6
} -returnCodes error -match glob -result {*value is not a finite number: 'nan'*}
test gate-4.5 {unequal lists} -body {
    lassign [square 30e-12] times values
    gate::crossings $times [lrange $values 1 end] 0.6
} -returnCodes error -match glob -result {*matching time and value lists*}
test gate-4.6 {times that do not rise} -body {
    gate::crossings {0 2e-12 1e-12} {0 1 0} 0.6
} -returnCodes error -match glob -result {*times do not rise*}
test gate-4.7 {a glitch across the level} -body {
    lassign [square 30e-12] times values
    set index [lsearch -real -bisect $times 1.16e-9]
    gate::pulses $times [lreplace $values $index $index 1.2] 0.6 200e-12 0.3e-9 2e-9
} -returnCodes error -match glob -result {*not one period*}
test gate-4.8 {the wrong period} -body {
    gate::phase [pulses 30e-12] 190e-12
} -returnCodes error -match glob -result {*do not repeat*}
test gate-4.9 {a missing level} -body {
    lassign [square 30e-12] times values
    gate::crossings $times $values {}
} -returnCodes error -match glob -result {*level is not a finite number*}

# rising crossings 10 ps after each pulse starts, falling ones 10 ps before it ends
proc edges {delay {top 60e-12}} {
    lassign [square $delay $top] times values
    return [lmap angle [gate::edges $times $values 0.6 200e-12 0.3e-9 2e-9] {format %.3f $angle}]
}

test gate-5.1 {rising and falling phases of a known square} -body {edges 30e-12} -result {72.000 216.000}
test gate-5.2 {a wider pulse moves only the falling edge} -body {edges 30e-12 110e-12} -result {72.000 306.000}
test gate-5.3 {edges past the period wrap} -body {edges 170e-12} -result {324.000 108.000}
test gate-5.4 {a window with one falling crossing} -body {
    lassign [square 30e-12] times values
    gate::edges $times $values 0.6 200e-12 0.43e-9 0.65e-9
} -returnCodes error -match glob -result {*fewer than two falling crossings*}
test gate-5.5 {edges at the wrong period} -body {
    lassign [square 30e-12] times values
    gate::edges $times $values 0.6 190e-12 0.3e-9 2e-9
} -returnCodes error -match glob -result {*rising crossings do not repeat*}
test gate-5.6 {an empty window} -body {
    lassign [square 30e-12] times values
    gate::edges $times $values 0.6 200e-12 1e-9 1e-9
} -returnCodes error -match glob -result {*window must not be empty*}

cleanupTests
