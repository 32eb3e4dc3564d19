package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] bench common.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

test common-1.1 {values by name} -body {
    set values [read_values [file join $cases noise_hold.txt]]
    list [value $values v(vdd)] [value $values ron_p]
} -result {1.200000e+00 1.493000e+02}

test common-1.2 {a missing value fails} -body {
    value [read_values [file join $cases noise_hold.txt]] ron_n
} -returnCodes error -match glob -result {*no value ron_n*}

test common-1.3 {a garbled value fails} -body {
    read_values [file join $cases noise_hold_garbled.txt]
} -returnCodes error -match glob -result {*ron_p has no number*}

test common-1.5 {a nan value fails} -body {
    read_values [file join $cases noise_hold_nan.txt]
} -returnCodes error -match glob -result {*ron_p has no number*}

test common-1.4 {a missing file fails} -body {
    read_values [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test common-2.1 {a figure prints as ngspice prints it} -body {
    report gain_i_db 12.04119983
} -output "gain_i_db = 12.0412\n"

test common-2.2 {a figure that is not a number fails} -body {
    report gain_i_db nan
} -returnCodes error -match glob -result {*not a finite number*}

test common-3.1 {a run file needs the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    run_file conversion.txt
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
