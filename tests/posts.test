package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# a conversion record as the deck writes it: 250 ns at 5 ps
# quad gates as sines about half the supply, the q pair late by skew degrees
proc write_conversion {folder phase_q {emf 0.02} {fif 5e6} {samples 50000} {skew 0.0} {gate_swing 0.6}} {
    set pi [expr {acos(-1)}]
    set flo [expr {5.25e9 - $fif}]
    set channel [open [file join $folder conversion.txt] w]
    puts $channel "time vi vq vrf idd v(emf_v) v(frf_hz) v(flo_hz) supply gate0 gate90 gate180 gate270"
    for {set n 0} {$n <= $samples} {incr n} {
        set t [expr {$n * 5e-12}]
        set vi [expr {0.04 * cos(2 * $pi * $fif * $t)}]
        set vq [expr {0.02 * cos(2 * $pi * $fif * $t + $phase_q * $pi / 180)}]
        set vrf [expr {0.08 * cos(2 * $pi * 5.25e9 * $t)}]
        set gates {}
        foreach delay [list 0.0 [expr {90.0 + $skew}] 180.0 [expr {270.0 + $skew}]] {
            lappend gates [expr {0.6 + $gate_swing * sin(2 * $pi * $flo * $t - $delay * $pi / 180)}]
        }
        puts $channel [format "%.6e %.6e %.6e %.6e %.6e %g 5.25e9 %.6e 1.2 %.6e %.6e %.6e %.6e" \
            $t $vi $vq $vrf 0.012 $emf $flo {*}$gates]
    }
    close $channel
}

source [file join $root tests post.tcl]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return [format %.2f $value]
}

set folder [makeDirectory posts_run]

test posts-1.1 {conversion: gains against e/2, q leading i} -body {
    write_conversion $folder 90
    lassign [run_post conversion.tcl $folder] status output
    list $status [figure $output gain_i_db] [figure $output gain_q_db] [figure $output iq_phase_deg] \
        [figure $output lna_gain_db] [figure $output idd_ma]
} -result {0 12.04 6.02 90.00 18.06 12.00}

# amplitude ratio 0.5 at 90 deg: (1.5 / 0.5)^2
test posts-1.7 {conversion: image rejection and gate timing} -body {
    write_conversion $folder 90 0.02 20e6 16000 2.0
    lassign [run_post conversion.tcl $folder] status output
    list $status [figure $output image_rejection_db] [figure $output gate_skew_deg] \
        [figure $output gate_duty_min_pct] [figure $output gate_duty_max_pct]
} -result {0 9.54 2.00 50.00 50.00}

test posts-1.8 {conversion: an early q pair reads negative} -body {
    write_conversion $folder 90 0.02 20e6 16000 -3.0
    lassign [run_post conversion.tcl $folder] status output
    list $status [figure $output gate_skew_deg]
} -result {0 -3.00}

test posts-1.9 {conversion: gates that never cross keep the gains and print no timing} -body {
    write_conversion $folder 90 0.02 20e6 16000 0.0 0.0
    lassign [run_post conversion.tcl $folder] status output
    list $status [figure $output gain_i_db] [figure $output gate_skew_deg] \
        [regexp {gate timing not printed} $output]
} -result {0 12.04 none 1}

test posts-1.2 {conversion: q lagging i reads -90} -body {
    write_conversion $folder -90
    lassign [run_post conversion.tcl $folder] status output
    list $status [figure $output iq_phase_deg]
} -result {0 -90.00}

test posts-1.3 {conversion: a larger emf lowers the gain} -body {
    write_conversion $folder 90 0.04
    lassign [run_post conversion.tcl $folder] status output
    list $status [figure $output gain_i_db]
} -result {0 6.02}

# 20 mhz: the rf tone is read over 262 whole periods of the 50 ns window
test posts-1.5 {conversion: a 70 ns record at a 20 MHz if} -body {
    write_conversion $folder 90 0.02 20e6 14000
    lassign [run_post conversion.tcl $folder] status output
    list $status [figure $output gain_i_db] [figure $output gain_q_db] [figure $output iq_phase_deg] \
        [figure $output lna_gain_db]
} -result {0 12.04 6.02 90.00 18.06}

test posts-1.6 {conversion: a record that ends inside the window fails} -body {
    write_conversion $folder 90 0.02 20e6 13000
    lindex [run_post conversion.tcl $folder] 0
} -result 1

# the record with every lo stage: each node a sine about 0.6 V, the input stage
# and the third stage inverted, chain 90's third stage 2 deg later than the rest
proc write_stages {folder} {
    set pi [expr {acos(-1)}]
    set fif 20e6
    set flo [expr {5.25e9 - $fif}]
    set columns {time vi vq vrf idd v(emf_v) v(frf_hz) v(flo_hz) supply}
    foreach node {gate amp mid drive} {
        foreach chain {0 90 180 270} {
            lappend columns $node$chain
        }
    }
    set channel [open [file join $folder conversion.txt] w]
    puts $channel [join $columns]
    for {set n 0} {$n <= 14000} {incr n} {
        set t [expr {$n * 5e-12}]
        set row [list [format %.6e $t] [expr {0.04 * cos(2 * $pi * $fif * $t)}] \
            [expr {0.04 * cos(2 * $pi * $fif * $t + $pi / 2)}] [expr {0.08 * cos(2 * $pi * 5.25e9 * $t)}] \
            0.012 0.02 5.25e9 $flo 1.2]
        foreach {node delay sign} {gate 0 1 amp 40 -1 mid 100 1 drive 160 -1} {
            foreach chain {0 90 180 270} {
                set extra [expr {$node eq "drive" && $chain == 90 ? 2.0 : 0.0}]
                set angle [expr {2 * $pi * $flo * $t - ($chain + $delay + $extra) * $pi / 180}]
                lappend row [format %.6e [expr {0.6 + $sign * 0.5 * sin($angle)}]]
            }
        }
        puts $channel [join $row]
    }
    close $channel
}

proc edge_row {folder node chain} {
    foreach line [split [string trim [tcltest::viewFile edges.txt $folder]] \n] {
        lassign $line name number rise fall
        if {$name eq $node && $number eq $chain} {
            return [list [format %.2f $rise] [format %.2f $fall]]
        }
    }
    return none
}

test posts-1.10 {conversion: edge trace of every stage, inverted stages and one late chain} -body {
    file delete [file join $folder edges.txt]
    write_stages $folder
    lassign [run_post conversion.tcl $folder] status output
    list $status [edge_row $folder amp 270] [edge_row $folder mid 180] [edge_row $folder drive 90] \
        [edge_row $folder drive 0] [edge_row $folder gate 90]
} -result {0 {310.00 130.00} {280.00 100.00} {252.00 72.00} {160.00 340.00} {90.00 270.00}}

test posts-1.11 {conversion: a record without the stages writes no trace} -body {
    file delete [file join $folder edges.txt]
    write_conversion $folder 90 0.02 20e6 14000
    lassign [run_post conversion.tcl $folder] status output
    list $status [file exists [file join $folder edges.txt]] [regexp {edge trace not written} $output]
} -result {0 0 1}

test posts-1.4 {conversion: a missing record fails} -body {
    file delete [file join $folder conversion.txt]
    lindex [run_post conversion.tcl $folder] 0
} -result 1

# run logs as ngspice writes them, with and without its fallbacks; the notes
# come before the receive operating point, the sleep notes before the sleep one
proc write_log {folder notes {sleep_notes {}} {sleep 1}} {
    set channel [open [file join $folder run.log] w]
    foreach note $notes {
        puts $channel $note
    }
    puts $channel "idd_ma = 7.0251"
    foreach note $sleep_notes {
        puts $channel $note
    }
    if {$sleep} {
        puts $channel "sleep_ua = 0.0207"
    }
    close $channel
}

test posts-2.1 {op: plain newton reads 1} -body {
    write_log $folder {"Using SPARSE 1.3 as Direct Linear Solver"}
    lassign [run_post op.tcl $folder] status output
    list $status [figure $output op_direct]
} -result {0 1.00}

test posts-2.2 {op: the transient fallback reads 0} -body {
    write_log $folder {"Warning: source stepping failed" "Note: Transient op started" "Note: Transient op finished successfully"}
    lassign [run_post op.tcl $folder] status output
    list $status [figure $output op_direct]
} -result {0 0.00}

test posts-2.3 {op: gmin stepping that failed alone reads 0} -body {
    write_log $folder {"Warning: Dynamic gmin stepping failed"}
    lassign [run_post op.tcl $folder] status output
    list $status [figure $output op_direct]
} -result {0 0.00}

test posts-2.5 {op: gmin stepping that completes reads 1} -body {
    write_log $folder {"Note: Starting dynamic gmin stepping" "Trying gmin =   1.0000E-03 Note: One successful gmin step"}
    lassign [run_post op.tcl $folder] status output
    list $status [figure $output op_direct]
} -result {0 1.00}

test posts-2.6 {op: the transient fallback in sleep reads 0} -body {
    write_log $folder {} {"Warning: source stepping failed" "Note: Transient op started"}
    lassign [run_post op.tcl $folder] status output
    list $status [figure $output op_direct]
} -result {0 0.00}

test posts-2.7 {op: a log without the sleep operating point fails} -body {
    write_log $folder {} {} 0
    lindex [run_post op.tcl $folder] 0
} -result 1

test posts-2.4 {op: a log with no operating point fails} -body {
    set channel [open [file join $folder run.log] w]
    puts $channel "Error: incomplete or empty netlist"
    close $channel
    lindex [run_post op.tcl $folder] 0
} -result 1

# the trim reach record: the q phase at 90 deg over the centre code's window, 61
# deg over the lowest code's and 120 deg over the highest's, with I at 40 mV and
# Q at 20 mV
proc write_reach {folder lowest highest {stop 250e-9}} {
    set pi [expr {acos(-1)}]
    set channel [open [file join $folder trim_reach.txt] w]
    puts $channel "time vi vq v(emf_v) v(frf_hz) v(flo_hz)"
    set count [expr {int(round($stop / 20e-12))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$n * 20e-12}]
        set phase [expr {$t < 90e-9 ? 90.0 : ($t < 180e-9 ? $lowest : $highest)}]
        set vi [expr {0.04 * cos(2 * $pi * 20e6 * $t)}]
        set vq [expr {0.02 * cos(2 * $pi * 20e6 * $t + $phase * $pi / 180)}]
        puts $channel [format "%.6e %.6e %.6e 0.02 5.25e9 5.23e9" $t $vi $vq]
    }
    close $channel
}

test posts-8.1 {trim_reach: the smaller move, each on its own side} -body {
    write_reach $folder 61.0 120.0
    lassign [run_post trim_reach.tcl $folder] status output
    list $status [figure $output iq_phase_centre_deg] [figure $output move_lowest_deg] \
        [figure $output move_highest_deg] [figure $output reach_deg] [figure $output gain_i_lowest_db]
} -result {0 90.00 -29.00 30.00 29.00 12.04}
test posts-8.2 {trim_reach: both ends on one side read negative} -body {
    write_reach $folder 95.0 100.0
    lassign [run_post trim_reach.tcl $folder] status output
    list $status [figure $output reach_deg]
} -result {0 -5.00}
test posts-8.3 {trim_reach: a record that stops before the highest code's window fails} -body {
    write_reach $folder 61.0 120.0 230e-9
    lindex [run_post trim_reach.tcl $folder] 0
} -result 1

removeDirectory posts_run
cleanupTests
