package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas compression.tcl]

proc near {got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        return "$got against $want"
    }
    return ok
}

test compression-1.1 {interpolated between points} -body {
    near [compression::p1db {-40 -30 -20 -10 0} {12 12 11.5 10.5 8}] -15.0 1e-9
} -result ok
test compression-1.2 {first fall, not a later one} -body {
    near [compression::p1db {-30 -25 -20 -15} {10 8.8 9.5 8}] -25.8333333 1e-6
} -result ok
test compression-1.3 {gain that rises first} -body {
    near [compression::p1db {-40 -30 -20 -10} {12 12.5 11.5 10}] -16.6666667 1e-6
} -result ok

test compression-2.1 {never compresses} -body {
    compression::p1db {-40 -30 -20} {12 11.9 11.5}
} -returnCodes error -match glob -result {*never falls*}
test compression-2.2 {too short} -body {
    compression::p1db {-40 -30} {12 10}
} -returnCodes error -match glob -result {*at least 3*}
test compression-2.3 {powers out of order} -body {
    compression::p1db {-40 -20 -30} {12 11 10}
} -returnCodes error -match glob -result {*rise*}
test compression-2.4 {unequal lists} -body {
    compression::p1db {-40 -30 -20} {12 11}
} -returnCodes error -match glob -result {*gains for*}

cleanupTests
