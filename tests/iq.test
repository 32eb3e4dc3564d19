package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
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

cleanupTests
