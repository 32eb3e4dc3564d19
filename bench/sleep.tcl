source [file join [file dirname [info script]] common.tcl]

# mean current over the last 20 lo periods, and the highest quad gate and
# baseband output over the same window
proc sleep_figures {path} {
    set data [wave::read $path]
    set time [wave::column $data time]
    set stop [lindex $time end]
    set start [expr {$stop - 20.0 / [first $data v(flo_hz)]}]
    set current [wave::mean $time [wave::column $data current] $start $stop]
    set gate -Inf
    foreach name {gate0 gate90 gate180 gate270} {
        set gate [expr {max($gate, [wave::peak $time [wave::column $data v(xfe.$name)] $start $stop])}]
    }
    set baseband -Inf
    foreach name {bbip bbin bbqp bbqn} {
        set baseband [expr {max($baseband, [wave::peak $time [wave::column $data v($name)] $start $stop])}]
    }
    return [list $current $gate $baseband]
}

main {
    lassign [sleep_figures [run_file sleep_idle.txt]] idle gate_idle baseband_idle
    lassign [sleep_figures [run_file sleep_lo.txt]] running gate_running baseband_running
    report sleep_ua [expr {1e6 * $idle}]
    report sleep_lo_ua [expr {1e6 * $running}]
    report sleep_gate_v [expr {max($gate_idle, $gate_running)}]
    report sleep_baseband_v [expr {max($baseband_idle, $baseband_running)}]
}
