source [file join [file dirname [info script]] common.tcl]
source [file join $root meas deck.tcl]
source [file join $root meas stress.tcl]

# the cells whose transistors face the lo ports, by figure
set groups {
    stress_trim_v {phase_trim trim_complement}
    stress_chain_v {lo_amp_core lo_driver}
}
# the trim codes of the deck's records, one stress_CODE.txt each
set codes $argv

main {
    if {[llength $codes] == 0} {
        error "stress: name the trim codes of the deck's records"
    }
    set cells [concat {*}[dict values $groups]]
    set devices [stress::devices [run_file run.sp] $cells]
    set peaks [dict create]
    set worst {-1.0}
    foreach code $codes {
        set data [wave::read [run_file stress_$code.txt]]
        foreach device $devices {
            lassign $device name cell
            lassign [stress::peak $data [lrange $device 2 5]] volts pair
            if {![dict exists $peaks $cell] || $volts > [dict get $peaks $cell]} {
                dict set peaks $cell $volts
            }
            if {$volts > [lindex $worst 0]} {
                set worst [list $volts $name $pair $code]
            }
        }
    }

    foreach {figure members} $groups {
        set highest -1.0
        foreach cell $members {
            if {![dict exists $peaks $cell]} {
                error "no transistor of $cell in the netlist"
            }
            set highest [expr {max($highest, [dict get $peaks $cell])}]
        }
        report $figure $highest
    }
    report stress_v [lindex $worst 0]
    lassign $worst volts name pair code
    puts [format "highest: %.3f V, %s of %s at code %s, %d transistors read" \
        $volts $pair $name $code [llength $devices]]
}
