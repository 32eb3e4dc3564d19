source [file join [file dirname [info script]] common.tcl]

main {
    set data [wave::read [run_file compression.txt]]
    set time [wave::column $data time]
    set envelope [wave::column $data v(envelope)]
    set emf [first $data v(emf_v)]
    set step [first $data v(step_s)]
    set settle [first $data v(settle_s)]
    set fif [expr {[first $data v(frf_hz)] - [first $data v(flo_hz)]}]

    # each step: 10 ns to settle, then one if period
    set steps [expr {int(round(([lindex $time end] - $settle) / $step))}]
    set powers {}
    set gains {}
    for {set k 0} {$k < $steps} {incr k} {
        set start [expr {$settle + $k * $step + 10e-9}]
        set stop [expr {$start + 1.0 / $fif}]
        if {$stop > ($settle + ($k + 1) * $step) * 1.000001} {
            error "step $k is shorter than one if period"
        }
        set sum 0.0
        set count 0
        foreach t $time level $envelope {
            if {$t >= $start && $t <= $stop} {
                set sum [expr {$sum + $level}]
                incr count
            }
        }
        set drive [expr {$emf * $sum / $count}]
        lassign [dft::bin $time [wave::column $data vi] $fif $start 1] amplitude
        lappend powers [rf::dbm $drive]
        lappend gains [rf::gain_db $amplitude $drive]
        puts [format "step %d: %.2f dBm, gain %.2f dB" $k [lindex $powers end] [lindex $gains end]]
    }
    report gain_small_db [lindex $gains 0]
    report ip1db_dbm [compression::p1db $powers $gains]
}
