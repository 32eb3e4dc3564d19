package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc check {points {stepped compression_check_stepped}} {
    set status [catch {exec tclsh [file join $::root scripts compression_check.tcl] \
        [file join $::cases $stepped] [file join $::cases $points] 2>@1} output]
    return [list $status $output]
}

# the last number on the table's line that starts with label
proc column {output label} {
    if {![regexp -line "^[string map {( \\( ) \\)} $label]\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)$" $output -> stepped fixed difference]} {
        return none
    }
    return [list $stepped $fixed $difference]
}

test compression_check-1.1 {known runs, read in folder order of falling power, give their 1 dB point} -body {
    lassign [check compression_check_points] status output
    list $status [column $output "input P1dB (dBm)"] [column $output "small-signal gain (dB)"]
} -result {0 {-19.30 -19.00 +0.30} {20.10 20.00 -0.10}}

test compression_check-1.2 {every run is listed with its drop from the reference} -body {
    lassign [check compression_check_points] status output
    regexp -all -line {^\s+-\d+\.00\s+\d+\.\d\d\s+\d+\.\d\d$} $output
} -result 5

test compression_check-2.1 {a garbled log fails and names it} -body {
    check compression_check_garbled
} -match glob -result {1 {*compression_check_garbled/ss_cold_pin_dbm_-20.0/post.log: gain_db has no number (19.4.1)*}}

test compression_check-2.2 {a run that printed no figures fails} -body {
    check compression_check_failed
} -match glob -result {1 {*ss_cold_pin_dbm_-20.0/post.log has no pin_dbm*}}

test compression_check-2.3 {a run without its log fails} -body {
    check compression_check_missing
} -match glob -result {1 {*cannot read *ss_cold_pin_dbm_-20.0/post.log*}}

test compression_check-2.4 {a missing bench folder fails} -body {
    check compression_check_none
} -match glob -result {1 {*no run folder *compression_check_none*}}

test compression_check-2.5 {a stepped folder with more than one run fails} -body {
    check compression_check_points compression_check_points
} -match glob -result {1 {*holds 5 runs of the stepped record, not one*}}

test compression_check-2.6 {runs that all stay within 1 dB fail} -body {
    check compression_check_high
} -match glob -result {1 {*gain never falls 1.0 dB below 20 dB*}}

test compression_check-2.7 {runs that all lie beyond the 1 dB point fail} -body {
    check compression_check_low
} -match glob -result {1 {*run at -16.00 dBm is already 1.30 dB below the reference*}}

test compression_check-2.8 {one folder alone fails} -body {
    set status [catch {exec tclsh [file join $root scripts compression_check.tcl] \
        [file join $cases compression_check_points] 2>@1} output]
    list $status $output
} -match glob -result {1 {*usage:*}}

# a fixed-power record as the deck writes it: 200 ns at 10 ps, with the if
# amplitude changed at 140 ns so that a window read too early shows
proc write_point {folder emf {stop 200e-9}} {
    set pi [expr {acos(-1)}]
    set channel [open [file join $folder compression_point.txt] w]
    puts $channel "time vi v(emf_v) v(frf_hz) v(flo_hz)"
    set samples [expr {int(round($stop / 10e-12))}]
    for {set n 0} {$n <= $samples} {incr n} {
        set t [expr {$n * 10e-12}]
        set amplitude [expr {$t < 140e-9 ? 0.08 : 0.04}]
        puts $channel [format "%.6e %.6e %g 5.25e9 5.23e9" $t [expr {$amplitude * cos(2 * $pi * 20e6 * $t)}] $emf]
    }
    close $channel
}

proc run_point {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root bench compression_point.tcl] 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return [format %.2f $value]
}

set folder [makeDirectory compression_point_run]

test compression_check-3.1 {point bench: gain against e/2 over the window after 150 ns} -body {
    write_point $folder 0.02
    lassign [run_point $folder] status output
    list $status [figure $output pin_dbm] [figure $output gain_db]
} -result {0 -33.01 12.04}

test compression_check-3.2 {point bench: twice the emf is 6 dB more power and 6 dB less gain} -body {
    write_point $folder 0.04
    lassign [run_point $folder] status output
    list $status [figure $output pin_dbm] [figure $output gain_db]
} -result {0 -26.99 6.02}

test compression_check-3.3 {point bench: a record that ends inside the window fails} -body {
    write_point $folder 0.02 190e-9
    lindex [run_point $folder] 0
} -result 1

test compression_check-3.4 {point bench: a missing record fails} -body {
    file delete [file join $folder compression_point.txt]
    run_point $folder
} -match glob -result {1 {measurement failed: wave: cannot read *compression_point.txt*}}

removeDirectory compression_point_run
cleanupTests
