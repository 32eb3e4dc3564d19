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

# Phase error 0.8 x gate skew with residuals of +0.1, -0.1, -0.1 and +0.1 deg;
# the run without a sample number holds figures far off the line. The edges put
# the gate skew on the gate's 50 % figure and plant one known spread a stage.
test skew-1.1 {samples in number order, the nominal run left out} -body {
    dict keys [skew::samples [case skew_four]]
} -result {1 2 3 10}
test skew-1.2 {known slope and residual} -body {
    set skews {}
    set errors {}
    dict for {sample entry} [skew::samples [case skew_four]] {
        set values [lindex $entry 0]
        lappend errors [expr {[dict get $values iq_phase_deg] - 90.0}]
        lappend skews [dict get $values gate_skew_deg]
    }
    lmap value [skew::fit $skews $errors] {format %.4f $value}
} -result {0.8000 0.0000 0.1414}
test skew-1.3 {the printed table} -body {
    run skew_four
} -result [list 0 [join {
    {sample    gain_ratio_db  phase_error_deg  image_rejection_db  gate_skew_deg  gate_25_deg  gate_50_deg}
    {1                 0.010           -0.700               31.00         -1.000        0.200       -0.999}
    {2                -0.020           -0.100               29.50          0.000       -0.100        0.001}
    {3                 0.020            0.700               34.00          1.000        0.000        1.001}
    {10                0.030            1.700               28.00          2.000        0.300        2.001}
    {}
    {phase error over 4 samples: mean 0.400 deg, sigma 1.039 deg, rms 0.985 deg, 95 % upper bound of the rms 2.336 deg}
    {gain ratio: mean 0.010 dB, sigma 0.022 dB}
    {image rejection: least 28.00 dB, 2 samples under 30 dB}
    {}
    {slope of the phase error on the gate skew: 0.800 deg/deg}
    {residual sigma: 0.141 deg}
    {}
    {node      sigma_50_deg  sigma_25_deg  rise_sigma_deg  fall_sigma_deg}
    {amp              0.065         0.000           0.065           0.065}
    {mid              0.082         0.082           0.000           0.163}
    {drive            0.427         0.000           0.427           0.427}
    {gate             1.291         0.183           0.931           0.931}
} \n]]

# planted per sample: amp chain 0 late by a, mid chain 270 falling late by m,
# drive chain 180 late by p (its rise crossing 0), gate chain 180 wider by 2q a
# side; sigmas a {0.1 -0.1 0.2 0} 0.129, m {0 0.4 -0.4 0} 0.327, p {-1 0.5 0 1}
# 0.854, q {0.2 -0.1 0 0.3} 0.183, gate skew 1.291
test skew-1.4 {stage sigmas against the planted spreads} -body {
    set samples [skew::samples [case skew_four]]
    lmap node {amp mid drive gate} {
        lmap value [skew::stage $samples $node] {format %.4f $value}
    }
} -result {{0.0645 0.0000 0.0645 0.0645} {0.0816 0.0816 0.0000 0.1633} {0.4270 0.0000 0.4270 0.4270} {1.2910 0.1826 0.9309 0.9309}}

test skew-2.1 {slope of a steeper line, either order of the pairs} -body {
    list [format %.3f [lindex [skew::fit {-1 0 1 2} {-1.9 -0.1 1.9 4.1}] 0]] \
        [format %.3f [lindex [skew::fit {2 1 0 -1} {4.1 1.9 -0.1 -1.9}] 0]]
} -result {2.000 2.000}
test skew-2.2 {least image rejection, either order} -body {
    list [skew::rejection {31.0 29.5 34.0 28.0}] [skew::rejection {28.0 34.0 29.5 31.0}]
} -result {{28.0 2} {28.0 2}}
test skew-2.3 {30 dB itself is not under 30 dB} -body {
    skew::rejection {32.0 30.0 34.0}
} -result {30.0 0}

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
} -match glob -result {1 {skew: 2 samples in *skew_two/spec/conversion, the report needs 3 or more}}
test skew-3.6 {no run folder} -body {
    run skew_nothing
} -match glob -result {1 {skew: 0 samples in *skew_nothing/spec/conversion, the report needs 3 or more}}
test skew-3.7 {a gate skew without spread} -body {
    run skew_flat
} -match glob -result {1 {skew: the gate skew is the same in every sample*}}
test skew-3.8 {no argument} -body {
    set status [catch {exec tclsh [file join $::root scripts skew.tcl]} output]
    list $status $output
} -result {1 {usage: tclsh scripts/skew.tcl RUN_FOLDER, or -trim RUN_FOLDER BENCH}}

test skew-3.9 {a missing edges.txt} -body {
    run skew_no_edges
} -match glob -result {1 {skew: wave: cannot read *skew_no_edges*lo_emf_0.894_sample_2/edges.txt}}
test skew-3.10 {a garbled edge} -body {
    run skew_edges_garbled
} -match glob -result {1 {skew: *skew_edges_garbled*sample_3/edges.txt line 7 is not an edge row: mid 90 217.64l3 24.2180}}

# edges.txt read alone
proc rows {edges} {
    set rows {}
    dict for {node chains} $edges {
        dict for {chain pair} $chains {
            lappend rows [list $node $chain {*}$pair]
        }
    }
    return [lsort $rows]
}

test skew-4.1 {every row} -body {
    set edges [skew::read_edges [case skew_four/spec/conversion/tt_frf_5250000000.0_sample_2/edges.txt]]
    list [llength [rows $edges]] [dict get $edges drive 180] [dict get $edges gate 270]
} -result {16 {1.1233 175.9094} {136.4904 315.1553}}
test skew-4.2 {rows in another order} -body {
    expr {[rows [skew::read_edges [case skew_edges_shuffled.txt]]]
        eq [rows [skew::read_edges [case skew_four/spec/conversion/tt_frf_5250000000.0_sample_2/edges.txt]]]}
} -result 1
test skew-4.3 {a wrong header} -body {
    skew::read_edges [case skew_edges_header.txt]
} -returnCodes error -match glob -result {*skew_edges_header.txt line 1 is not the header 'node chain rise_deg fall_deg': node chain rise fall}
test skew-4.4 {a row twice} -body {
    skew::read_edges [case skew_edges_twice.txt]
} -returnCodes error -match glob -result {*skew_edges_twice.txt line 14 gives drive 270 twice}
test skew-4.5 {a missing row} -body {
    skew::read_edges [case skew_edges_short.txt]
} -returnCodes error -match glob -result {*skew_edges_short.txt has no row for gate 270}
test skew-4.6 {a phase of 360} -body {
    skew::read_edges [case skew_edges_range.txt]
} -returnCodes error -match glob -result {*skew_edges_range.txt line 4 is not an edge row: amp 180 245.8857 360.0000}
test skew-4.7 {an unknown chain} -body {
    skew::read_edges [case skew_edges_chain.txt]
} -returnCodes error -match glob -result {*skew_edges_chain.txt line 14 is not an edge row: gate 45 226.5761 45.2506}
test skew-4.8 {an empty file} -body {
    skew::read_edges [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt is empty}

# trim bench: three samples, residuals +0.3, -0.4 and +0.2 deg, rms 0.311 deg,
# whose 95 % bound from 3 degrees of freedom is 0.908 deg
test skew-5.1 {trim samples in number order} -body {
    dict keys [skew::trim_samples [case trim_three] trim]
} -result {1 2 10}
test skew-5.2 {trim report of known samples} -body {
    lrange [split [skew::trim_report [case trim_three]] \n] end-2 end
} -result {{untrimmed image rejection: least 25.60 dB, 1 samples under 30 dB} {trimmed image rejection: least 42.50 dB, 0 samples under 40 dB} {residual phase error over 3 samples: mean 0.033 deg, rms 0.311 deg, 95 % upper bound of the rms 0.908 deg}}
test skew-5.3 {a sample row} -body {
    lindex [split [skew::trim_report [case trim_three]] \n] 2
} -result {2                         31.20     28                42.50         -0.400}
test skew-5.4 {drift, the least at each end whichever sample holds it} -body {
    lrange [split [skew::trim_report [case trim_drift] trim_drift] \n] end-1 end
} -result {{code kept at -20 C: least 36.00 dB, 0 samples under 35 dB} {code kept at 85 C: least 34.00 dB, 1 samples under 35 dB}}
test skew-5.5 {a sample without its trimmed figure} -body {
    skew::trim_report [case trim_missing]
} -returnCodes error -match glob -result {*sample_2/command.log has no image_rejection_trimmed_db}
test skew-5.6 {a garbled figure} -body {
    skew::trim_report [case trim_garbled]
} -returnCodes error -match glob -result {*sample_2/command.log line 2 is not a figure: image_rejection_trimmed_db = nan}
test skew-5.7 {too few samples} -body {
    skew::trim_report [case trim_three] trim_drift
} -returnCodes error -match glob -result {0 samples in *, the report needs 3 or more}
test skew-5.8 {the report fails through its exit status} -body {
    catch {exec tclsh [file join $::root scripts skew.tcl] -trim [case trim_missing] trim}
} -result 1

cleanupTests
