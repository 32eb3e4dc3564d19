source [file join [file dirname [info script]] common.tcl]

proc gate_timing {data time flo start stop} {
    set level [expr {0.5 * [first $data supply]}]
    set period [expr {1.0 / $flo}]
    set duties {}
    foreach name {gate0 gate90 gate180 gate270} {
        set pulses [gate::pulses $time [wave::column $data $name] $level $period $start $stop]
        lappend duties [gate::duty $pulses $period]
        set centre($name) [gate::phase $pulses $period]
    }
    set skew [gate::skew [gate::pair $centre(gate0) $centre(gate180)] \
        [gate::pair $centre(gate90) $centre(gate270)]]
    report gate_duty_min_pct [expr {100.0 * [tcl::mathfunc::min {*}$duties]}]
    report gate_duty_max_pct [expr {100.0 * [tcl::mathfunc::max {*}$duties]}]
    report gate_skew_deg $skew
}

main {
    set data [wave::read [run_file conversion.txt]]
    set time [wave::column $data time]
    set frf [first $data v(frf_hz)]
    set flo [first $data v(flo_hz)]
    set emf [first $data v(emf_v)]
    set fif [expr {$frf - $flo}]

    # one if period after 20 ns of settling, the rf tone over its whole periods inside
    # it; against 30 ns the gains moved by at most 0.001 db at the four corners
    set start 20e-9
    set window [expr {1.0 / $fif}]
    set rf_periods [expr {int(floor($frf * $window + 1e-6))}]

    lassign [dft::bin $time [wave::column $data vi] $fif $start 1] amplitude_i phase_i
    lassign [dft::bin $time [wave::column $data vq] $fif $start 1] amplitude_q phase_q
    lassign [dft::bin $time [wave::column $data vrf] $frf $start $rf_periods] amplitude_rf

    # floor: median of the if harmonics 2 to 12
    set others {}
    foreach k {2 3 4 5 6 7 8 9 10 11 12} {
        lappend others [lindex [dft::bin $time [wave::column $data vi] [expr {$k * $fif}] $start $k] 0]
    }
    set floor [lindex [lsort -real $others] 5]

    report gain_i_db [rf::gain_db $amplitude_i $emf]
    report gain_q_db [rf::gain_db $amplitude_q $emf]
    report lna_gain_db [rf::gain_db $amplitude_rf $emf]
    report floor_db [rf::gain_db $floor $emf]
    if {min($amplitude_i, $amplitude_q) > 10.0 * $floor} {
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
