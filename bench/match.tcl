source [file join [file dirname [info script]] common.tcl]

main {
    set data [wave::read [run_file match.txt]]
    lassign [rf::s11_worst [wave::column $data frequency] [wave::column $data zin.re] [wave::column $data zin.im] 5.15e9 5.35e9] s11 frequency
    report s11_db $s11
    report s11_worst_hz $frequency

    # loaded q of the tank with the quads held, not switching; in low gain the shunt
    # leaves the tank no peak to read
    set mode [read_values [run_file match_mode.txt]]
    if {[value $mode v(gain_low)] > 0.5 * [value $mode v(vdd)]} {
        puts "q_loaded not printed: low gain"
    } else {
        set tank [wave::read [run_file match_tank.txt]]
        set magnitudes {}
        foreach re [wave::column $tank ztank.re] im [wave::column $tank ztank.im] {
            lappend magnitudes [expr {hypot($re, $im)}]
        }
        report q_loaded [rf::loaded_q [wave::column $tank frequency] $magnitudes]
    }
}
