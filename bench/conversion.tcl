source [file join [file dirname [info script]] common.tcl]

main {
    set data [wave::read [run_file conversion.txt]]
    set time [wave::column $data time]
    set frf [first $data v(frf_hz)]
    set flo [first $data v(flo_hz)]
    set emf [first $data v(emf_v)]
    set fif [expr {$frf - $flo}]

    # one if period after 30 ns of settling, the rf tone over its whole periods inside it
    set start 30e-9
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
    } else {
        puts "iq phase not printed: a tone is less than 20 dB above the floor"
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
