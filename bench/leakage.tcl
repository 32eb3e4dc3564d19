source [file join [file dirname [info script]] common.tcl]

main {
    set data [wave::read [run_file leakage.txt]]
    set time [wave::column $data time]
    set flo [first $data v(flo_hz)]

    # 20 lo periods from 4 ns, into the two 50 ohm source resistors
    set power 0.0
    foreach node {v(rfp) v(rfn)} {
        lassign [dft::bin $time [wave::column $data $node] $flo 4e-9 20] amplitude
        set power [expr {$power + $amplitude ** 2 / 2.0 / 50.0}]
    }
    if {$power <= 0} {
        error "no power at the lo frequency"
    }
    report lo_leak_dbm [expr {10.0 * log10($power / 1e-3)}]
}
