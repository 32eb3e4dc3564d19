source [file join [file dirname [info script]] common.tcl]
source [file join $root meas deck.tcl]

# design phase per code at tt and band centre, from the trim_reach record
# (59.3 deg at code 0, 119.8 deg at code 63)
set slope 0.96

# The conversion record at one code, as its phase error and image rejection. A
# temperature other than the corner's is set by a later .temp line, which ngspice
# takes over the header's.
proc read_code {code {temp ""}} {
    set overrides [dict create trim_code $code]
    if {[info exists ::env(SIGNOFF_FRF)]} {
        dict set overrides frf $::env(SIGNOFF_FRF)
    }
    set name code_$code
    set prologue {}
    if {$temp ne ""} {
        set name code_${code}_temp_$temp
        set prologue [list ".temp $temp"]
    }
    set deck [deck::write [run_file $name.sp] [file join $::root bench conversion.sp] \
        [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST] $overrides {} $prologue]
    simulate $deck {conversion.txt}
    file rename -force [run_file conversion.txt] [run_file $name.txt]

    set data [wave::read [run_file $name.txt]]
    set tones [baseband_tones $data]
    if {![tones_clear $tones]} {
        error "code $code: a tone is less than 20 dB above the floor"
    }
    dict with tones {}
    set emf [first $data v(emf_v)]
    set phase [iq::phase $phase_i $phase_q]
    puts [format "$name: iq_phase %.4f deg, gain_i %.3f dB, gain_q %.3f dB" $phase \
        [rf::gain_db $amplitude_i $emf] [rf::gain_db $amplitude_q $emf]]
    return [list [expr {$phase - 90.0}] [iq::image_rejection_db $amplitude_i $phase_i $amplitude_q $phase_q]]
}

main {
    cd [setting SIGNOFF_DIR]
    set result [trim::search ::read_code $slope]
    report image_rejection_db [dict get $result untrimmed_db]
    report image_rejection_trimmed_db [dict get $result trimmed_db]
    report trim_code [dict get $result code]
    report residual_deg [dict get $result residual_deg]
    report readings [dict size [dict get $result readings]]

    # drift: the code found here kept at both ends of the temperature range
    if {[lindex $argv 0] eq "drift"} {
        foreach {name temp} {cold -20 hot 85} {
            lassign [read_code [dict get $result code] $temp] error rejection
            report image_rejection_${name}_db $rejection
            report residual_${name}_deg $error
        }
    }
}
