package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts trim_sweep.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# exec adds a line of its own when the script exits 1 with a table and no message
proc run {sweep reach compression {corners tt}} {
    set status [catch {exec tclsh [file join $::root scripts trim_sweep.tcl] -corners $corners \
        [case $sweep] [case $reach] [case $compression]} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# the table and the two lines under it
proc summary {sweep {reach trim_sweep_reach} {compression trim_sweep_compression}} {
    lassign [run $sweep $reach $compression] status output
    return [list $status [join [lrange [split $output \n] 0 5] \n]]
}

set header {corner   lo_emf  phase_0 phase_32 phase_63  gain_i_0 gain_i_32 gain_i_63   skew_0  skew_32  skew_63  ratio  bb_step  least largest  reach one_sign targets}
set nominal {tt        0.894    58.30    90.00   120.80     15.40     14.95     15.41   -20.80     0.10    20.25  1.523    1.142  0.650   0.750  30.80      yes   meets}
set targets {a reach of 12 deg either side, no baseband step over 1.2 deg, every step one way}

# Both drives at tt. The 0.894 record steps 0.65 deg a code and 0.75 deg from 31
# to 32, the 0.633 record 0.6 deg and 0.75 deg from 15 to 16, so with ratios of
# 62.5 / 41.05 and 58 / 37.95 their largest steps are 1.142 and 1.146 deg.
test trim_sweep-1.1 {every case meets} -body {
    summary trim_sweep_sweep
} -result [list 0 [join [list $header $nominal \
    {tt        0.633    60.00    90.50   118.00     13.90     13.52     13.95   -19.20     0.15    18.75  1.528    1.146  0.600   0.750  27.50      yes   meets} \
    {} "2 of 2 cases meet the targets: $targets" {}] \n]]
test trim_sweep-1.2 {the compression at the three codes} -body {
    lassign [run trim_sweep_sweep trim_sweep_reach trim_sweep_compression] status output
    join [lrange [split $output \n] 6 10] \n
} -result {compression at ss_cold
trim_code ip1db_dbm
0            -12.91
32           -12.75
63           -12.88}
test trim_sweep-1.3 {the skew at every code} -body {
    lassign [run trim_sweep_sweep trim_sweep_reach trim_sweep_compression] status output
    set lines [lrange [split $output \n] 12 end]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 17] [lindex $lines 33] [lindex $lines end]
} -result {66 {gate skew at every code, deg} {code        tt/0.894        tt/0.633} {15          -11.0500        -10.2000} {31           -0.6500         -0.4500} {63           20.2500         18.7500}}

# targets
test trim_sweep-2.1 {a step of 0.8 deg, 1.221 deg at the baseband} -body {
    summary trim_sweep_coarse
} -result [list 1 [join [list $header $nominal \
    {tt        0.633    60.00    90.50   118.00     13.90     13.52     13.95   -19.20     0.20    18.80  1.526    1.221  0.600   0.800  27.50      yes  misses} \
    {} "1 of 2 cases meet the targets: $targets" {}] \n]]
test trim_sweep-2.2 {a code 0.7 deg back, a step against the move and one of 1.3 deg} -body {
    summary trim_sweep_against
} -result [list 1 [join [list $header $nominal \
    {tt        0.633    60.00    90.50   118.00     13.90     13.52     13.95   -19.20     0.00    18.60  1.534    1.995 -0.100   1.300  27.50       no  misses} \
    {} "1 of 2 cases meet the targets: $targets" "tt at lo_emf 0.633: steps against the move at codes 39 to 40"] \n]]
test trim_sweep-2.3 {verdicts at the limits} -body {
    lmap entry {
        {12.0 1.2 {}} {11.99 1.0 {}} {20.0 1.201 {}} {20.0 1.0 {7}}
    } {
        lassign $entry reach step against
        trim_sweep::meets [dict create values [dict create reach_deg $reach] baseband_step $step \
            steps [dict create against $against]]
    }
} -result {1 0 0 0}

# folder names
test trim_sweep-3.1 {corner and settings from a folder name} -body {
    list [trim_sweep::folder run/ss_cold_trim_code_63.0] [trim_sweep::folder run/ss_hot] \
        [trim_sweep::folder run/tt_frf_5250000000.0_lo_emf_0.633]
} -result {{ss_cold {trim_code 63.0}} {ss_hot {}} {tt {frf 5250000000.0 lo_emf 0.633}}}
test trim_sweep-3.2 {a corner outside the specification} -body {
    trim_sweep::folder run/sf_hot_lo_emf_0.633
} -returnCodes error -result {run/sf_hot_lo_emf_0.633 names no corner of tt ss_cold ss_hot ff_cold}
test trim_sweep-3.3 {a name without its value} -body {
    trim_sweep::folder run/tt_lo_emf
} -returnCodes error -result {run/tt_lo_emf ends in lo_emf without a value}
test trim_sweep-3.4 {a corner run into a name} -body {
    trim_sweep::folder run/ttx_lo_emf_0.633
} -returnCodes error -result {run/ttx_lo_emf_0.633 names no corner of tt ss_cold ss_hot ff_cold}

# missing and garbled runs
test trim_sweep-4.1 {a sweep record without code 17} -body {
    run trim_sweep_gap trim_sweep_reach trim_sweep_compression
} -match glob -result {1 {trim_sweep: *trim_sweep_gap/spec/trim_sweep/tt_lo_emf_0.633/trim_sweep.txt does not hold the codes 0 to 63 once each, in order}}
test trim_sweep-4.2 {no sweep run at one drive} -body {
    run trim_sweep_one trim_sweep_reach trim_sweep_compression
} -match glob -result {1 {trim_sweep: no trim_sweep run at tt lo_emf 0.633 in *trim_sweep_one/spec/trim_sweep}}
test trim_sweep-4.3 {the four corners from runs at tt} -body {
    run trim_sweep_sweep trim_sweep_reach trim_sweep_compression tt,ss_cold,ss_hot,ff_cold
} -match glob -result {1 {trim_sweep: no trim_sweep run at ss_cold lo_emf 0.894 in *trim_sweep_sweep/spec/trim_sweep}}
test trim_sweep-4.4 {a reach record without its reach} -body {
    run trim_sweep_sweep trim_sweep_reach_short trim_sweep_compression
} -match glob -result {1 {trim_sweep: *trim_sweep_reach_short/spec/trim_reach/tt_lo_emf_0.633/post.log has no reach_deg}}
test trim_sweep-4.5 {a reach run that crashed before its post} -body {
    run trim_sweep_sweep trim_sweep_reach_crashed trim_sweep_compression
} -match glob -result {1 {trim_sweep: wave: cannot read *trim_sweep_reach_crashed/spec/trim_reach/tt_lo_emf_0.633/post.log}}
test trim_sweep-4.6 {two reach runs of one case} -body {
    run trim_sweep_sweep trim_sweep_reach_twice trim_sweep_compression
} -match glob -result {1 {trim_sweep: 2 folders hold the trim_reach run at tt lo_emf 0.894: *trim_sweep_reach_twice/spec/trim_reach/tt, *trim_sweep_reach_twice/spec/trim_reach/tt_lo_emf_0.894}}
test trim_sweep-4.7 {no compression run at the highest code} -body {
    run trim_sweep_sweep trim_sweep_reach trim_sweep_compression_short
} -match glob -result {1 {trim_sweep: no compression run at ss_cold trim_code 63 in *trim_sweep_compression_short/spec/compression}}
test trim_sweep-4.8 {a folder set without runs} -body {
    run trim_sweep_sweep trim_sweep_reach trim_sweep_sweep
} -match glob -result {1 {trim_sweep: no run folders in *trim_sweep_sweep/spec/compression}}
test trim_sweep-4.9 {no folder sets} -body {
    set status [catch {exec tclsh [file join $::root scripts trim_sweep.tcl]} output]
    list $status $output
} -result {1 {usage: tclsh scripts/trim_sweep.tcl [-corners C,...] [-drives E,...] SWEEP REACH COMPRESSION}}

cleanupTests
