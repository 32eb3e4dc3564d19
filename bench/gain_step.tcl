source [file join [file dirname [info script]] common.tcl]

# gain to I and the i/q phase of one record, which must be in the mode named
proc mode_figures {path low} {
    set data [wave::read $path]
    set level [expr {[first $data v(gain_low)] > 0.5 * [first $data v(vdd)]}]
    if {$level != $low} {
        error "$path holds the other mode"
    }
    set tones [baseband_tones $data]
    set gain [rf::gain_db [dict get $tones amplitude_i] [first $data v(emf_v)]]
    set phase {}
    if {[tones_clear $tones]} {
        set phase [iq::phase [dict get $tones phase_i] [dict get $tones phase_q]]
    }
    return [list $gain $phase]
}

main {
    lassign [mode_figures [run_file gain_high.txt] 0] high
    lassign [mode_figures [run_file gain_low.txt] 1] low phase
    report gain_high_db $high
    report gain_low_db $low
    report gain_step_db [expr {$high - $low}]
    if {$phase eq ""} {
        puts "iq_phase_low_deg not printed: a tone is less than 20 dB above the floor"
    } else {
        report iq_phase_low_deg $phase
    }
}
