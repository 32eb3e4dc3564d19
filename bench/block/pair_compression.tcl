source [file join [file dirname [file dirname [info script]]] common.tcl]

main {
    set data [wave::read [run_file pair.txt]]
    set time [wave::column $data time]
    set frf [first $data v(frf_hz)]
    set emf [first $data v(emf_v)]
    set envelope [wave::column $data v(envelope)]
    set steps [expr {int(round([lindex $time end] / 30e-9))}]
    set powers {}
    set gains {}
    for {set k 0} {$k < $steps} {incr k} {
        set stop [expr {($k + 1) * 30e-9 - 0.2e-9}]
        set start [expr {$stop - floor(10e-9 * $frf) / $frf}]
        set drive [expr {$emf * [wave::mean $time $envelope $start $stop]}]
        lassign [dft::bin $time [wave::column $data vd] $frf $start [expr {int(floor(10e-9 * $frf))}]] amplitude
        lappend powers [rf::dbm $drive]
        lappend gains [rf::gain_db $amplitude $drive]
        puts [format "step %d: %.2f dBm, drain gain %.2f dB" $k [lindex $powers end] [lindex $gains end]]
    }
    report pair_ip1db_dbm [compression::p1db $powers $gains]
}
