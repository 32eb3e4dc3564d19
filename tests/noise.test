package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
source [file join $root meas noise.tcl]
source [file join $root meas contributions.tcl]
set cases [file join $root tests cases]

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

# source term: gain 10 from vsp, each source 4k t 50 ohm x 100
proc source_point {index} {
    set points [contributions::read [file join $::cases noise_source.txt]]
    return [lindex $points $index 1]
}
test noise-3.1 {both sources at 290 K} -body {
    format %.4f [noise::source_ratio [source_point 0] {onoise_rsp onoise_rsn} 50]
} -result 1.0000
test noise-3.2 {both sources 10 % hot fail} -body {
    noise::source_ratio [source_point 1] {onoise_rsp onoise_rsn} 50
} -returnCodes error -match glob -result {*source term is 1.1000*}
test noise-3.3 {one source at 317 K fails} -body {
    noise::source_ratio [source_point 2] {onoise_rsp onoise_rsn} 50
} -returnCodes error -match glob -result {*source term is 1.0466*}
test noise-3.4 {294 K is inside 2 %} -body {
    format %.4f [noise::source_ratio [source_point 3] {onoise_rsp onoise_rsn} 50]
} -result 1.0138
test noise-3.5 {twice the resistance reads half} -body {
    noise::source_ratio [source_point 0] {onoise_rsp onoise_rsn} 100
} -returnCodes error -match glob -result {*source term is 0.5000*}
test noise-3.6 {a point without the input noise fails} -body {
    noise::source_ratio [source_point 4] {onoise_rsp onoise_rsn} 50
} -returnCodes error -match glob -result {*no inoise_spectrum*}
test noise-3.7 {a missing source fails} -body {
    noise::source_ratio [source_point 0] {onoise_rsp onoise_rsx} 50
} -returnCodes error -match glob -result {*no onoise_rsx*}

cleanupTests
