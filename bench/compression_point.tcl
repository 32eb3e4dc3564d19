source [file join [file dirname [info script]] common.tcl]

main {
    set data [wave::read [run_file compression_point.txt]]
    set emf [first $data v(emf_v)]
    set fif [expr {[first $data v(frf_hz)] - [first $data v(flo_hz)]}]

    # the quad nodes settle through Rb with a time constant of about 40 ns, so one
    # if period is read from 150 ns
    lassign [dft::bin [wave::column $data time] [wave::column $data vi] $fif 150e-9 1] amplitude
    report pin_dbm [rf::dbm $emf]
    report gain_db [rf::gain_db $amplitude $emf]
}
