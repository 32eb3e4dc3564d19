package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts lo_drive.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# exec adds a line of its own when the script exits 1 with a table and no message
proc run {args} {
    set status [catch {exec tclsh [file join $::root scripts lo_drive.tcl] {*}[lmap name $args {case $name}]} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc run_lines {runs} {
    lmap run $runs {list [dict get $run corner] [dict get $run lo_emf] [dict get $run lo_duty]}
}

set header {corner    lo_emf  lo_duty  gain_i_db  gain_q_db  iq_phase_deg  verdict}

# the two sweeps as make runs them, with the lo_margin row's weak lo at 45 % duty
set converting [list 0 [join [list $header {*}{
    {tt         0.448     0.50      12.31      12.35         90.42  ok}
    {ss_cold    0.448     0.50       9.87       9.80         91.05  ok}
    {ss_hot     0.448     0.50       8.92       8.95         90.88  ok}
    {ff_cold    0.448     0.50      13.40      13.42         89.71  ok}
    {tt         0.633     0.45      13.50      13.55         89.20  ok}
    {tt         0.894     0.45      14.20      14.25         88.90  ok}
    {ss_hot     0.894     0.45      11.02      11.05         88.40  ok}
    {tt         1.263     0.50      15.10      15.12         89.95  ok}
    {ff_cold    1.263     0.50      16.03      15.98         89.60  ok}
    {}
    {9 of 9 runs convert}
}] \n]]

test lo_drive-1.1 {every run converts} -body {
    run lo_drive_level lo_drive_duty
} -result $converting
test lo_drive-1.2 {the folder sets in the other order} -body {
    run lo_drive_duty lo_drive_level
} -result $converting
test lo_drive-1.3 {unset parameters at the fixture's own values} -body {
    set runs [lo_drive::runs [list [case lo_drive_duty]]]
    lmap run $runs {list [dict get $run lo_emf] [dict get $run lo_duty]}
} -result {{0.633 0.45} {0.894 0.45} {0.894 0.45}}

# 5.0 dB itself converts; a weak I and a weak Q each fail
test lo_drive-2.1 {a gain of 4.9 dB on either output} -body {
    run lo_drive_weak
} -result [list 1 [join [list $header {*}{
    {tt         0.448     0.50       4.90       5.30         90.50  fails}
    {ss_cold    0.448     0.50       5.20       4.90         90.60  fails}
    {ss_hot     0.448     0.50       5.00       5.00         90.70  ok}
    {}
    {1 of 3 runs convert}
}] \n]]
test lo_drive-2.2 {a phase just outside 80 to 100 deg, and its ends} -body {
    run lo_drive_phase
} -result [list 1 [join [list $header {*}{
    {tt         0.894     0.45      14.20      14.25         79.90  fails}
    {ss_cold    0.894     0.45      12.10      12.16        100.10  fails}
    {ss_hot     0.894     0.45      11.02      11.05         80.00  ok}
    {ff_cold    0.894     0.45      15.30      15.31        100.00  ok}
    {}
    {2 of 4 runs convert}
}] \n]]
test lo_drive-2.3 {tones under the floor fail the run} -body {
    run lo_drive_floor
} -result [list 1 [join [list $header {*}{
    {tt         0.448     0.50      12.31      12.35         90.42  ok}
    {ss_cold    0.448     0.50       7.20       7.18          none  fails}
    {}
    {1 of 2 runs convert}
}] \n]]
test lo_drive-2.4 {verdicts at the limits} -body {
    lmap values {
        {gain_i_db 5.0 gain_q_db 5.0 iq_phase_deg 90.0}
        {gain_i_db 4.99 gain_q_db 12.0 iq_phase_deg 90.0}
        {gain_i_db 12.0 gain_q_db 4.99 iq_phase_deg 90.0}
        {gain_i_db 12.0 gain_q_db 12.0 iq_phase_deg 80.0}
        {gain_i_db 12.0 gain_q_db 12.0 iq_phase_deg 100.0}
        {gain_i_db 12.0 gain_q_db 12.0 iq_phase_deg -90.0}
        {gain_i_db 12.0 gain_q_db 12.0 iq_phase_deg 180.0}
        {gain_i_db 12.0 gain_q_db 12.0}
    } {lo_drive::verdict $values}
} -result {ok fails fails ok ok fails fails fails}

test lo_drive-3.1 {sorted by lo_emf, lo_duty and corner, either order} -body {
    set runs [lmap entry {
        {ff_cold 1.263 0.5} {tt 0.894 0.45} {ss_hot 0.448 0.5} {tt 1.263 0.5}
        {ss_cold 0.448 0.5} {tt 0.894 0.5} {tt 0.448 0.5}
    } {
        lassign $entry corner emf duty
        dict create corner $corner lo_emf $emf lo_duty $duty
    }]
    list [run_lines [lo_drive::order $runs]] [run_lines [lo_drive::order [lreverse $runs]]]
} -result [lrepeat 2 {{tt 0.448 0.5} {ss_cold 0.448 0.5} {ss_hot 0.448 0.5} {tt 0.894 0.45} {tt 0.894 0.5} {tt 1.263 0.5} {ff_cold 1.263 0.5}}]
test lo_drive-3.2 {values sorted as numbers} -body {
    set runs [lmap emf {10.0 9.0 0.9} {dict create corner tt lo_emf $emf lo_duty 0.5}]
    list [run_lines [lo_drive::order $runs]] [run_lines [lo_drive::order [lreverse $runs]]]
} -result [lrepeat 2 {{tt 0.9 0.5} {tt 9.0 0.5} {tt 10.0 0.5}}]

test lo_drive-4.1 {corner and settings from a folder name} -body {
    list [lo_drive::folder run/ss_cold_frf_5250000000.0_lo_duty_0.45_lo_emf_0.633] \
        [lo_drive::folder run/ff_cold_frf_5250000000.0]
} -result {{ss_cold {frf 5250000000.0 lo_duty 0.45 lo_emf 0.633}} {ff_cold {frf 5250000000.0}}}
test lo_drive-4.2 {a corner outside the specification} -body {
    lo_drive::folder run/sf_hot_frf_5250000000.0_lo_emf_0.448
} -returnCodes error -result {run/sf_hot_frf_5250000000.0_lo_emf_0.448 names no corner of tt ss_cold ss_hot ff_cold}
test lo_drive-4.3 {a name without its value} -body {
    lo_drive::folder run/tt_frf_5250000000.0_lo_emf
} -returnCodes error -result {run/tt_frf_5250000000.0_lo_emf ends in lo_emf without a value}
test lo_drive-4.4 {a parameter twice} -body {
    lo_drive::folder run/tt_frf_5250000000.0_lo_emf_0.448_lo_emf_1.263
} -returnCodes error -result {run/tt_frf_5250000000.0_lo_emf_0.448_lo_emf_1.263 sets lo_emf twice}

# broken inputs
test lo_drive-5.1 {a garbled figure} -body {
    run lo_drive_garbled
} -match glob -result {1 {lo_drive: *lo_drive_garbled/spec/conversion/ss_cold_frf_5250000000.0_lo_emf_0.448/post.log line 2 is not a figure: gain_q_db = 9.8S}}
test lo_drive-5.2 {a missing post.log} -body {
    run lo_drive_missing
} -match glob -result {1 {lo_drive: wave: cannot read *lo_drive_missing/spec/conversion/ss_cold_frf_5250000000.0_lo_emf_0.448/post.log}}
test lo_drive-5.3 {a folder name without a corner} -body {
    run lo_drive_cornerless
} -match glob -result {1 {lo_drive: *lo_drive_cornerless/spec/conversion/frf_5250000000.0_lo_emf_0.448 names no corner of tt ss_cold ss_hot ff_cold}}
test lo_drive-5.4 {a garbled setting in a folder name} -body {
    run lo_drive_setting
} -match glob -result {1 {lo_drive: *lo_drive_setting/spec/conversion/tt_frf_5250000000.0_lo_emf_0.4x8 has '0.4x8' where a parameter's name or value belongs}}
test lo_drive-5.5 {a folder set without runs, beside one with runs} -body {
    run lo_drive_level lo_drive_empty
} -match glob -result {1 {lo_drive: no run folders in *lo_drive_empty/spec/conversion}}
test lo_drive-5.6 {no folder set} -body {
    set status [catch {exec tclsh [file join $::root scripts lo_drive.tcl]} output]
    list $status $output
} -result {1 {usage: tclsh scripts/lo_drive.tcl RUN_FOLDER...}}

# post.log read alone
test lo_drive-6.1 {notes between the figures} -body {
    set values [wave::figures [case lo_drive_floor/spec/conversion/ss_cold_frf_5250000000.0_lo_emf_0.448/post.log]]
    list [dict size $values] [dict get $values gain_i_db] [dict exists $values iq_phase_deg]
} -result {8 7.2 0}
test lo_drive-6.2 {a figure that is not finite} -body {
    wave::figures [case lo_drive_nan.log]
} -returnCodes error -match glob -result {*lo_drive_nan.log line 2 is not a figure: gain_q_db = nan}
test lo_drive-6.3 {a figure twice} -body {
    wave::figures [case lo_drive_twice.log]
} -returnCodes error -match glob -result {*lo_drive_twice.log line 3 gives gain_i_db twice}

cleanupTests
