package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts skew.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc run {name} {
    set status [catch {exec tclsh [file join $::root scripts skew.tcl] [case $name]} output]
    return [list $status $output]
}

# phase error 0.8 x gate skew with residuals of +0.1, -0.1, -0.1 and +0.1 deg;
# the run without a sample number holds figures far off the line
test skew-1.1 {samples in number order, the nominal run left out} -body {
    dict keys [skew::samples [case skew_four]]
} -result {1 2 3 10}
test skew-1.2 {known slope and residual} -body {
    set samples [skew::samples [case skew_four]]
    set skews {}
    set errors {}
    dict for {sample row} $samples {
        lappend errors [expr {[lindex $row 0] - 90.0}]
        lappend skews [lindex $row 1]
    }
    lmap value [skew::fit $skews $errors] {format %.4f $value}
} -result {0.8000 0.0000 0.1414}
test skew-1.3 {the printed table} -body {
    run skew_four
} -result [list 0 [join {
    {sample    phase_error_deg  gate_skew_deg  image_rejection_db  duty_min_pct  duty_max_pct}
    {1                  -0.700         -1.000               30.00         49.00         50.50}
    {2                  -0.100          0.000               32.00         49.50         50.00}
    {3                   0.700          1.000               34.00         49.00         51.00}
    {10                  1.700          2.000               36.00         49.50         50.50}
    {sigma               1.039          1.291                2.58          0.29          0.41}
    {}
    {slope of the phase error on the gate skew: 0.800 deg/deg}
    {residual sigma: 0.141 deg}
} \n]]

test skew-2.1 {slope of a steeper line, either order of the pairs} -body {
    list [format %.3f [lindex [skew::fit {-1 0 1 2} {-1.9 -0.1 1.9 4.1}] 0]] \
        [format %.3f [lindex [skew::fit {2 1 0 -1} {4.1 1.9 -0.1 -1.9}] 0]]
} -result {2.000 2.000}
test skew-2.2 {sample sigma} -body {
    format %.4f [skew::sigma {30 32 34 36}]
} -result 2.5820

# broken inputs
test skew-3.1 {a garbled figure} -body {
    run skew_garbled
} -match glob -result {1 {skew: *skew_garbled*sample_2/post.log line 9 is not a figure: gate_skew_deg = abc}}
test skew-3.2 {a missing post.log} -body {
    run skew_missing
} -match glob -result {1 {skew: wave: cannot read *skew_missing*sample_1/post.log}}
test skew-3.3 {a post script that printed a note in place of figures} -body {
    run skew_failed
} -match glob -result {1 {skew: *sample_3/post.log line 5 is not a figure: iq phase*}}
test skew-3.4 {a missing figure} -body {
    run skew_short
} -match glob -result {1 {skew: *sample_1/post.log has no image_rejection_db}}
test skew-3.5 {too few samples} -body {
    run skew_two
} -match glob -result {1 {skew: 2 samples in *skew_two/spec/conversion, the fit needs 3 or more}}
test skew-3.6 {no run folder} -body {
    run skew_nothing
} -match glob -result {1 {skew: 0 samples in *skew_nothing/spec/conversion, the fit needs 3 or more}}
test skew-3.7 {a gate skew without spread} -body {
    run skew_flat
} -match glob -result {1 {skew: the gate skew is the same in every sample*}}
test skew-3.8 {no argument} -body {
    set status [catch {exec tclsh [file join $::root scripts skew.tcl]} output]
    list $status $output
} -result {1 {usage: tclsh scripts/skew.tcl RUN_FOLDER}}

cleanupTests
