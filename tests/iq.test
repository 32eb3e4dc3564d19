package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
source [file join $root meas iq.tcl]
source [file join $root meas dft.tcl]

test iq-1.1 {q leading by 90} -body {iq::phase 0 90} -result 90.0
test iq-1.2 {swapped gives -90} -body {iq::phase 90 0} -result -90.0
test iq-1.3 {wrap from above} -body {iq::phase 170 -100} -result 90.0
test iq-1.4 {wrap from below} -body {iq::phase -170 100} -result -90.0
test iq-1.5 {180 stays} -body {iq::phase 0 180} -result 180.0
test iq-1.6 {-180 becomes 180} -body {iq::phase 0 -180} -result 180.0

# 5 MHz tones with q leading, through the dft
proc pair {lead} {
    set pi [expr {acos(-1)}]
    set times {}
    set i_values {}
    set q_values {}
    for {set n 0} {$n <= 400} {incr n} {
        set t [expr {$n * 1e-9}]
        lappend times $t
        lappend i_values [expr {0.1 * cos(2 * $pi * 5e6 * $t + 0.7)}]
        lappend q_values [expr {0.1 * cos(2 * $pi * 5e6 * $t + 0.7 + $lead * $pi / 180)}]
    }
    set phase_i [lindex [dft::bin $times $i_values 5e6 100e-9 1] 1]
    set phase_q [lindex [dft::bin $times $q_values 5e6 100e-9 1] 1]
    return [format %.3f [iq::phase $phase_i $phase_q]]
}

test iq-2.1 {measured pair, q leading} -body {pair 90} -result 90.000
test iq-2.2 {measured pair, q lagging} -body {pair -90} -result -90.000

# image rejection, i at 1 and q at 90 plus the phase error
proc rejection {ratio phase_error} {
    return [format %.2f [iq::image_rejection_db 1.0 30.0 $ratio [expr {120.0 + $phase_error}]]]
}

test iq-3.1 {phase error alone} -body {rejection 1.0 3.6} -result 30.05
test iq-3.2 {amplitude ratio alone} -body {rejection 1.1 0.0} -result 26.44
test iq-3.3 {both errors} -body {rejection 1.05 2.0} -result 30.46
test iq-3.4 {twice the amplitude error} -body {rejection 1.2 0.0} -result 20.83
test iq-3.5 {lagging phase error reads the same} -body {rejection 1.0 -3.6} -result 30.05
test iq-3.6 {both signs with an amplitude error} -body {
    list [rejection 1.05 2.0] [rejection 1.05 -2.0]
} -result {30.46 30.46}
test iq-3.7 {unequal amplitudes in both orders} -body {
    list [format %.2f [iq::image_rejection_db 1.0 0 1.1 92.0]] \
        [format %.2f [iq::image_rejection_db 1.1 0 1.0 92.0]]
} -result {25.90 25.90}
test iq-3.8 {phases wrap across 180} -body {
    format %.2f [iq::image_rejection_db 1.0 170.0 1.0 -96.4]
} -result 30.05
# the textbook form loses 1 - cos(e) to rounding here and reads 162.56
test iq-3.9 {small error keeps its precision} -body {rejection 1.0 1e-6} -result 161.18
test iq-3.10 {swapped pair rejects nothing} -body {
    list [rejection 1.05 -180.0] [format %.0f [iq::image_rejection_db 1.0 0 1.0 -90.0]]
} -result {-32.26 -324}
test iq-3.11 {exact pair is refused} -body {
    rejection 1.0 0.0
} -returnCodes error -result {iq: no image from an exact pair, so no rejection figure}

# broken inputs
foreach {name arguments pattern} {
    missing {{} 0 1.0 90} {*amplitude_i is not a finite number*}
    text {1.0 0 abc 90} {*amplitude_q is not a finite number*}
    nan {NaN 0 1.0 90} {*amplitude_i is not a finite number*}
    inf {1.0 0 Inf 90} {*amplitude_q is not a finite number*}
    phase {1.0 0 1.0 nan} {*phase_q is not a finite number*}
    negative {-1.0 0 1.0 92} {*amplitude_i must be positive*}
    zero {1.0 0 0.0 92} {*amplitude_q must be positive*}
} {
    test iq-4.$name "$name input fails" -body {
        iq::image_rejection_db {*}$arguments
    } -returnCodes error -match glob -result $pattern
}
test iq-4.arguments {a missing argument fails} -body {
    iq::image_rejection_db 1.0 0 1.0
} -returnCodes error -match glob -result {wrong # args*}

cleanupTests
