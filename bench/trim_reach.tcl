source [file join [file dirname [info script]] common.tcl]

main {
    set data [wave::read [run_file trim_reach.txt]]
    set time [wave::column $data time]
    set emf [first $data v(emf_v)]
    set fif [expr {[first $data v(frf_hz)] - [first $data v(flo_hz)]}]

    # windows of the centre, lowest and highest codes, as the deck switches them
    set phases {}
    foreach name {centre lowest highest} start {20e-9 110e-9 200e-9} {
        set reading [trim::reading $time [wave::column $data vi] [wave::column $data vq] $fif $start]
        dict with reading {
            report gain_i_${name}_db [rf::gain_db $amplitude_i $emf]
            report iq_phase_${name}_deg [iq::phase $phase_i $phase_q]
            lappend phases [iq::phase $phase_i $phase_q]
        }
    }
    lassign $phases centre lowest highest
    report move_lowest_deg [iq::wrap [expr {$lowest - $centre}]]
    report move_highest_deg [iq::wrap [expr {$highest - $centre}]]
    report reach_deg [trim::reach $centre $lowest $highest]
}
