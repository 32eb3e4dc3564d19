source [file join [file dirname [info script]] common.tcl]

proc gate_timing {data time flo start stop} {
    set gates [lmap name {gate0 gate90 gate180 gate270} {wave::column $data $name}]
    lassign [gate::timing $time $gates [expr {0.5 * [first $data supply]}] [expr {1.0 / $flo}] $start $stop] \
        skew duty_min duty_max
    report gate_duty_min_pct [expr {100.0 * $duty_min}]
    report gate_duty_max_pct [expr {100.0 * $duty_max}]
    report gate_skew_deg $skew
}

# Edge trace of every stage, one row per node and chain: the phase of the edge
# that follows the chain's lo rising and of the one that follows its falling,
# each crossing the node's mid level
proc edge_trace {data time flo start stop path} {
    set period [expr {1.0 / $flo}]
    set rows [list "node chain rise_deg fall_deg"]
    foreach {node inversions} {amp 1 mid 2 drive 3 gate 4} {
        foreach chain {0 90 180 270} {
            lassign [node_edges $data $time ${node}$chain $period $start $stop] rising falling
            if {$inversions % 2} {
                lassign [list $falling $rising] rising falling
            }

            # rounded before the wrap, so that 359.99996 prints as 0
            lappend rows [format "%s %d %.4f %.4f" $node $chain \
                {*}[lmap angle [list $rising $falling] {expr {fmod(round($angle * 1e4) / 1e4, 360.0)}}]]
        }
    }
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
}

proc node_edges {data time name period start stop} {
    set values [wave::column $data $name]
    set window {}
    foreach t $time x $values {
        if {$t >= $start && $t <= $stop} {
            lappend window $x
        }
    }
    set level [expr {0.5 * ([tcl::mathfunc::min {*}$window] + [tcl::mathfunc::max {*}$window])}]
    return [gate::edges $time $values $level $period $start $stop]
}

main {
    set data [wave::read [run_file conversion.txt]]
    set time [wave::column $data time]
    set frf [first $data v(frf_hz)]
    set flo [first $data v(flo_hz)]
    set emf [first $data v(emf_v)]
    set fif [expr {$frf - $flo}]

    # the rf tone over its whole periods inside the same window
    set tones [baseband_tones $data]
    dict with tones {}
    set rf_periods [expr {int(floor($frf * $window + 1e-6))}]
    lassign [dft::bin $time [wave::column $data vrf] $frf $start $rf_periods] amplitude_rf

    report gain_i_db [rf::gain_db $amplitude_i $emf]
    report gain_q_db [rf::gain_db $amplitude_q $emf]
    report lna_gain_db [rf::gain_db $amplitude_rf $emf]
    report floor_db [rf::gain_db $floor $emf]
    if {[tones_clear $tones]} {
        report iq_phase_deg [iq::phase $phase_i $phase_q]
        report image_rejection_db [iq::image_rejection_db $amplitude_i $phase_i $amplitude_q $phase_q]
    } else {
        puts "iq phase and image rejection not printed: a tone is less than 20 dB above the floor"
    }

    # quad gates over the same window, crossing half the supply; a late q pair reads
    # positive, and with the lo below the rf tone it raises iq_phase_deg by about
    # 1.5 times that angle
    if {[catch {gate_timing $data $time $flo $start [expr {$start + $window}]} message]} {
        puts "gate timing not printed: $message"
    } elseif {[catch {edge_trace $data $time $flo $start [expr {$start + $window}] [run_file edges.txt]} message]} {
        puts "edge trace not written: $message"
    }

    set current 0.0
    set count 0
    foreach t $time i [wave::column $data idd] {
        if {$t >= $start && $t <= $start + $window} {
            set current [expr {$current + $i}]
            incr count
        }
    }
    report idd_ma [expr {1e3 * $current / $count}]
}
