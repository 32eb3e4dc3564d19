package require tcltest
namespace import ::tcltest::*
set meas [file join [file dirname [file dirname [file normalize [info script]]]] meas]
source [file join $meas wave.tcl]
source [file join $meas contributions.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test contributions-1.1 {two points, each with its frequency} -body {
    set points [contributions::read [file join $cases noise_devices.txt]]
    list [llength $points] [lindex $points 0 0] [lindex $points 1 0]
} -result {2 5.244E+09 5.246E+09}

test contributions-1.2 {device totals leave out their inner generators} -body {
    set points [contributions::read [file join $cases noise_devices.txt]]
    contributions::devices [lindex $points 0 1]
} -result {onoise_n.x1.xquad.xm.nsg13_lv_nmos onoise_n.x1.xr.nr1 onoise_rsn onoise_rsp}

# 3e-9 and 4e-9 from the sources, 12e-9 from the resistor, 6e-9 from the switch
test contributions-2.1 {factor by hand} -body {
    set points [contributions::read [file join $cases noise_devices.txt]]
    format %.4f [contributions::factor [lindex $points 0 1] {onoise_rsp onoise_rsn} {*.xquad.*}]
} -result 6.7600

test contributions-2.2 {leaving the switch in raises the factor} -body {
    set points [contributions::read [file join $cases noise_devices.txt]]
    format %.4f [contributions::factor [lindex $points 0 1] {onoise_rsp onoise_rsn} {}]
} -result 8.2000

test contributions-2.3 {the second point, sources swapped in size} -body {
    set points [contributions::read [file join $cases noise_devices.txt]]
    format %.4f [contributions::factor [lindex $points 1 1] {onoise_rsp onoise_rsn} {*.xquad.*}]
} -result 6.7600

test contributions-3.1 {a source that is not there fails} -body {
    set points [contributions::read [file join $cases noise_devices.txt]]
    contributions::factor [lindex $points 0 1] {onoise_rsp onoise_rsx} {}
} -returnCodes error -match glob -result {*no source matches onoise_rsx*}

test contributions-3.2 {devices that do not sum to the spectrum fail} -body {
    set points [contributions::read [file join $cases noise_devices_short.txt]]
    contributions::factor [lindex $points 0 1] {onoise_rsp onoise_rsn} {}
} -returnCodes error -match glob -result {*devices sum to*}

test contributions-3.3 {a missing file fails} -body {
    contributions::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test contributions-3.4 {a garbled value fails} -body {
    contributions::read [file join $cases noise_devices_garbled.txt]
} -returnCodes error -match glob -result {*has no number*}

test contributions-3.5 {an infinite value fails} -body {
    contributions::read [file join $cases noise_devices_inf.txt]
} -returnCodes error -match glob -result {*has no number*}
cleanupTests
