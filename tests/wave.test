package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
set cases [file join $root tests cases]

test wave-1.1 {columns by name} -body {
    set data [wave::read [file join $cases tran.txt]]
    list [dict keys $data] [dict get $data v(bbq)]
} -result {{time v(bbi) v(bbq)} {0.0 -0.025 0.04}}

test wave-1.2 {complex vector splits into real and imaginary} -body {
    set data [wave::read [file join $cases ac_complex.txt]]
    list [dict keys $data] [dict get $data zin.re] [dict get $data zin.im]
} -result {{frequency zin.re zin.im v(x)} {50.0 100.0} {-10.0 0.0}}

test wave-1.3 {unknown column} -body {
    wave::column [wave::read [file join $cases tran.txt]] v(nope)
} -returnCodes error -match glob -result {*no column*}

# broken inputs
foreach {name file pattern} {
    missing missing.txt {*cannot read*}
    empty empty.txt {*empty*}
    header header_only.txt {*no data*}
    garbled garbled.txt {*non-numeric*}
    nan nan.txt {*non-numeric*}
    ragged ragged.txt {*cells*}
    unnamed no_header.txt {*no header*}
} {
    test wave-2.$name "$name input fails" -body {
        wave::read [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
