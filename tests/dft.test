package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas dft.tcl]

proc near {got want tolerance} {
    foreach g $got w $want {
        if {abs($g - $w) > $tolerance} {
            return "$got against $want"
        }
    }
    return ok
}

# samples of a cos(2 pi f t + phi), plus an optional second tone
proc tone {count step freq amplitude phase {extra 0}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$amplitude * cos(2 * $pi * $freq * $t + $phase * $pi / 180)
            + $extra * cos(2 * $pi * 3 * $freq * $t)}]
    }
    return [list $times $values]
}

test dft-1.1 {amplitude and phase of a cosine} -body {
    lassign [tone 1001 1e-12 5e9 0.3 30] times values
    near [dft::bin $times $values 5e9 0 4] {0.3 30} 1e-6
} -result ok

test dft-1.2 {negative phase and a start between samples} -body {
    lassign [tone 1001 1e-12 5e9 0.02 -120] times values
    near [dft::bin $times $values 5e9 0.1305e-9 3] {0.02 -120} 1e-4
} -result ok

test dft-1.3 {a sine reads -90 degrees} -body {
    lassign [tone 1001 1e-12 5e9 1.0 -90] times values
    set sine {}
    foreach t $times {
        lappend sine [expr {sin(2 * acos(-1) * 5e9 * $t)}]
    }
    near [dft::bin $times $sine 5e9 0 4] {1.0 -90} 1e-6
} -result ok

test dft-1.4 {third harmonic stays out of the bin} -body {
    lassign [tone 1001 1e-12 5e9 0.5 45 0.4] times values
    near [dft::bin $times $values 5e9 0.2e-9 2] {0.5 45} 1e-6
} -result ok

test dft-1.5 {the bin at 3 f reads the harmonic} -body {
    lassign [tone 1001 1e-12 5e9 0.5 45 0.4] times values
    near [dft::bin $times $values 15e9 0 12] {0.4 0} 1e-3
} -result ok

test dft-2.1 {window past the record} -body {
    lassign [tone 1001 1e-12 5e9 0.3 0] times values
    dft::bin $times $values 5e9 0.5e-9 4
} -returnCodes error -match glob -result {*runs past*}

test dft-2.2 {non-uniform sampling} -body {
    lassign [tone 1001 1e-12 5e9 0.3 0] times values
    lset times 500 [expr {[lindex $times 500] + 0.3e-12}]
    dft::bin $times $values 5e9 0 2
} -returnCodes error -match glob -result {*not uniform*}

test dft-2.3 {too few points per period} -body {
    lassign [tone 101 40e-12 5e9 0.3 0] times values
    dft::bin $times $values 5e9 0 2
} -returnCodes error -match glob -result {*points per period*}

test dft-2.4 {lists of unequal length} -body {
    lassign [tone 101 1e-12 5e9 0.3 0] times values
    dft::bin $times [lrange $values 1 end] 5e9 0 0.2
} -returnCodes error -match glob -result {*values for*}

cleanupTests
