package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
source [file join $root meas noise.tcl]

proc near {got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        return "$got against $want"
    }
    return ok
}

# two 150 ohm switches at 27 C: 8 k (300.15 K) 150 = 4.97282e-18 V^2/Hz
test noise-1.1 {switch density} -body {
    near [expr {[noise::switch_density 27 150] / 1e-18}] 4.9728216 1e-6
} -result ok

# F_rf = 2, G_c = 4: 1.2337006 * 2 + 4.97282e-18 / 1.281242e-17 = 2.8555261
test noise-1.2 {estimate by hand} -body {
    near [noise::estimate 2.0 [noise::switch_density 27 150] 4.0] 4.5568613 1e-6
} -result ok
test noise-1.3 {folding only} -body {
    near [noise::factor 1.0 0 1.0] 1.2337006 1e-6
} -result ok
test noise-1.4 {switch term falls with gain squared} -body {
    set low [expr {[noise::factor 1.0 1e-18 2.0] - 1.2337006}]
    set high [expr {[noise::factor 1.0 1e-18 4.0] - 1.2337006}]
    near [expr {$low / $high}] 4.0 1e-5
} -result ok

test noise-2.1 {average of factors, not of dB} -body {
    near [noise::average {2 3 4}] 4.7712125 1e-6
} -result ok
test noise-2.2 {empty list} -body {
    noise::average {}
} -returnCodes error -match glob -result {*no factors*}
test noise-2.3 {garbled factor} -body {
    noise::average {2 x 4}
} -returnCodes error -match glob -result {*not a noise factor*}
test noise-2.5 {a nan factor} -body {
    noise::average {2 nan 4}
} -returnCodes error -match glob -result {*not a noise factor*}
test noise-2.4 {gain of zero} -body {
    noise::estimate 2.0 1e-18 0
} -returnCodes error -match glob -result {*gain*}

cleanupTests
