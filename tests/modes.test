package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave dft startup} {
    source [file join $root meas $library.tcl]
}

source [file join $root tests post.tcl]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return [format %.3f $value]
}

set folder [makeDirectory modes_run]

# time average and peak of a ramp, 0 to 10 over 10 s
set ramp_t {0 2 5 10}
set ramp_x {0 2 5 10}

test modes-1.1 {mean of a ramp over a window between samples} -body {
    format %.4f [wave::mean $ramp_t $ramp_x 1 3]
} -result 2.0000

test modes-1.2 {mean weights by time, not by sample} -body {
    format %.4f [wave::mean {0 1 10} {10 0 0} 0 10]
} -result 0.5000

test modes-1.3 {peak with interpolated ends} -body {
    list [format %.2f [wave::peak $ramp_t $ramp_x 1 3.5]] [format %.2f [wave::peak {0 1 2} {0 4 0} 1.5 2]]
} -result {3.50 2.00}

test modes-1.4 {a window outside the record fails} -body {
    wave::mean $ramp_t $ramp_x 5 11
} -returnCodes error -match glob -result {*outside the record*}

test modes-1.5 {an empty window fails} -body {
    wave::peak $ramp_t $ramp_x 3 3
} -returnCodes error -match glob -result {*is empty*}

test modes-1.6 {unequal lists fail} -body {
    wave::mean {0 1 2} {0 1} 0 1
} -returnCodes error -match glob -result {*matching*}

# sleep records as the deck writes them, 30 ns at a 1 GHz lo; the first 9 ns lie
# before the last 20 periods and must not count
proc write_sleep {folder name current gate {baseband 0.0}} {
    set channel [open [file join $folder $name] w]
    puts $channel "time current v(xfe.gate0) v(xfe.gate90) v(xfe.gate180) v(xfe.gate270) v(bbip) v(bbin) v(bbqp) v(bbqn) v(flo_hz)"
    for {set n 0} {$n <= 300} {incr n} {
        set t [expr {$n * 0.1e-9}]
        set late [expr {$t > 9e-9}]
        puts $channel [format "%.6e %.6e 0 %.6e 0 0 %.6e 0 0 0 1e9" $t [expr {$late ? $current : 1e-3}] \
            [expr {$late ? $gate : 1.0}] $baseband]
    }
    close $channel
}

test modes-2.1 {sleep: the row reads the idle record, the lo record beside it} -body {
    write_sleep $folder sleep_idle.txt 2e-6 0.01
    write_sleep $folder sleep_lo.txt 4e-6 0.02 0.05
    lassign [run_post sleep.tcl $folder] status output
    list $status [figure $output sleep_ua] [figure $output sleep_lo_ua] [figure $output sleep_gate_v] \
        [figure $output sleep_baseband_v]
} -result {0 2.000 4.000 0.020 0.050}

test modes-2.2 {sleep: the higher gate of either record, in both orders} -body {
    write_sleep $folder sleep_idle.txt 2e-6 0.03
    write_sleep $folder sleep_lo.txt 4e-6 0.02
    lassign [run_post sleep.tcl $folder] status output
    list $status [figure $output sleep_gate_v]
} -result {0 0.030}

test modes-2.3 {sleep: a missing lo record fails} -body {
    file delete [file join $folder sleep_lo.txt]
    lindex [run_post sleep.tcl $folder] 0
} -result 1

# two conversion records, I of amplitude gain_i * e/2 at the if and Q leading it
proc write_mode {folder name low gain phase_q {emf 0.02}} {
    set pi [expr {acos(-1)}]
    set fif 20e6
    set channel [open [file join $folder $name] w]
    puts $channel "time vi vq v(emf_v) v(frf_hz) v(flo_hz) v(gain_low) v(vdd)"
    for {set n 0} {$n <= 14000} {incr n} {
        set t [expr {$n * 5e-12}]
        set amplitude [expr {$gain * $emf / 2.0}]
        puts $channel [format "%.6e %.6e %.6e %g 5.25e9 5.23e9 %g 1.2" $t \
            [expr {$amplitude * cos(2 * $pi * $fif * $t)}] \
            [expr {$amplitude * cos(2 * $pi * $fif * $t + $phase_q * $pi / 180)}] $emf [expr {$low ? 1.2 : 0.0}]]
    }
    close $channel
}

# gains of 8 and 2 are 18.06 dB and 6.02 dB
test modes-3.1 {gain step: high minus low, and the low-gain phase} -body {
    write_mode $folder gain_high.txt 0 8.0 90
    write_mode $folder gain_low.txt 1 2.0 85
    lassign [run_post gain_step.tcl $folder] status output
    list $status [figure $output gain_high_db] [figure $output gain_low_db] [figure $output gain_step_db] \
        [figure $output iq_phase_low_deg]
} -result {0 18.062 6.021 12.041 85.000}

test modes-3.2 {gain step: a low gain above the high one reads negative} -body {
    write_mode $folder gain_high.txt 0 1.0 90
    write_mode $folder gain_low.txt 1 4.0 -90
    lassign [run_post gain_step.tcl $folder] status output
    list $status [figure $output gain_step_db] [figure $output iq_phase_low_deg]
} -result {0 -12.041 -90.000}

test modes-3.3 {gain step: records in the wrong modes fail} -body {
    write_mode $folder gain_high.txt 1 8.0 90
    write_mode $folder gain_low.txt 0 1.0 90
    lindex [run_post gain_step.tcl $folder] 0
} -result 1

test modes-3.4 {gain step: a missing record fails} -body {
    write_mode $folder gain_high.txt 0 8.0 90
    file delete [file join $folder gain_low.txt]
    lindex [run_post gain_step.tcl $folder] 0
} -result 1

# A receiver record at a 1 GHz lo and 20 MHz if, 20 samples a period over 400 ns:
# the gates switch rail to rail from on, the quad nodes start 0.3 V below vcm
# and reach it on; the I tone grows to full amplitude on. vcm is 0.3 V.
proc write_receiver {folder name on {wake {}}} {
    set pi [expr {acos(-1)}]
    set columns {time vi v(vdd) v(xfe.gate0) v(xfe.gate90) v(xfe.gate180) v(xfe.gate270) v(xfe.mp) v(xfe.mn) v(xfe.vcm) v(frf_hz) v(flo_hz)}
    if {$wake ne ""} {
        lappend columns v(wake_s)
    }
    set channel [open [file join $folder $name] w]
    puts $channel [join $columns]
    for {set n 0} {$n <= 8000} {incr n} {
        set t [expr {$n * 50e-12}]
        set running [expr {$t >= $on}]
        set gates {}
        foreach delay {0 0.25 0.5 0.75} {
            set phase [expr {fmod($t * 1e9 - $delay + 1.0, 1.0)}]
            lappend gates [expr {$running && $phase < 0.5 ? 1.2 : 0.0}]
        }
        set node [expr {$running ? 0.3 : 0.0}]
        set vi [expr {($running ? 0.04 : 0.004) * cos(2 * $pi * 20e6 * $t)}]
        set row [list [format %.6e $t] [format %.6e $vi] 1.2 {*}$gates $node $node 0.3 1.02e9 1e9]
        if {$wake ne ""} {
            lappend row $wake
        }
        puts $channel [join $row]
    }
    close $channel
}

# the window that ends at 150 ns still holds the last samples before on
test modes-4.1 {ready: the end of the last lo period that fails} -body {
    write_receiver $folder startup.txt 150e-9
    set ready [startup::ready [wave::read [file join $folder startup.txt]]]
    list [format %.1f [expr {1e9 * [dict get $ready ready]}]] [format %.2f [dict get $ready vcm]]
} -result {150.0 0.30}

test modes-4.2 {wake: counted from en rising} -body {
    write_receiver $folder wake.txt 150e-9 20e-9
    lassign [run_post wake.tcl $folder] status output
    list $status [figure $output wake_ns]
} -result {0 130.000}

test modes-4.3 {wake: a receiver that never wakes fails} -body {
    write_receiver $folder wake.txt 500e-9 20e-9
    lindex [run_post wake.tcl $folder] 0
} -result 1

test modes-4.4 {wake: a record without the wake time fails} -body {
    write_receiver $folder wake.txt 150e-9
    lindex [run_post wake.tcl $folder] 0
} -result 1

# on at 210 ns, the i tone's if period from 200 to 250 ns still reads low
test modes-4.5 {start-up: the tone holds the figure to its whole if period} -body {
    write_receiver $folder startup.txt 210e-9
    lassign [run_post startup.tcl $folder] status output
    list $status [figure $output startup_ns] [figure $output vcm_v]
} -result {0 250.000 0.300}

# a drain record of 9 steps of 30 ns at 5.25 GHz, the envelope of the deck,
# the gain flat and then 0.5 and 1.5 dB low in the last two steps
proc write_pair {folder} {
    set pi [expr {acos(-1)}]
    set levels {1 3.162 5.012 6.310 7.943 10 12.59 15.85 19.95}
    set losses {0 0 0 0 0 0 0 0.5 1.5}
    set emf 0.02
    set channel [open [file join $folder pair.txt] w]
    puts $channel "time vd v(envelope) v(emf_v) v(frf_hz)"
    for {set n 0} {$n <= 27000} {incr n} {
        set t [expr {$n * 10e-12}]
        set k [expr {min(8, int($t / 30e-9))}]
        set level [lindex $levels $k]
        set amplitude [expr {$emf / 2.0 * $level * 10 ** (-[lindex $losses $k] / 20.0)}]
        puts $channel [format "%.6e %.6e %g %g 5.25e9" $t [expr {$amplitude * sin(2 * $pi * 5.25e9 * $t)}] $level $emf]
    }
    close $channel
}

proc run_block_post {script folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root bench block $script] 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    return [list $status $output]
}

# an emf of 0.02 V is -33 dBm at the first level; the last two steps lie at
# -9 and -7 dBm, so 1 dB falls halfway between them
test modes-5.1 {pair compression: interpolated between the last two steps} -body {
    write_pair $folder
    lassign [run_block_post pair_compression.tcl $folder] status output
    list $status [figure $output pair_ip1db_dbm] [regexp {step 8: -7.01 dBm, drain gain -1.50 dB} $output]
} -result {0 -8.011 1}

test modes-5.2 {pair compression: a missing record fails} -body {
    file delete [file join $folder pair.txt]
    lindex [run_block_post pair_compression.tcl $folder] 0
} -result 1

removeDirectory modes_run
cleanupTests
