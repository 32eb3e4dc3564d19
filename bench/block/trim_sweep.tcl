source [file join [file dirname [file dirname [info script]]] common.tcl]

main {
    set data [wave::read [run_file gates.txt]]
    set time [wave::column $data time]
    set period [expr {1.0 / [first $data v(flo_hz)]}]
    set level [expr {0.5 * [first $data supply]}]
    set gates [lmap name {gate0 gate90 gate180 gate270} {wave::column $data $name}]
    set rows [trim::sweep $time [wave::column $data code] $gates $level $period [first $data v(period_count)]]

    # one row a code
    set lines [list "code gate_skew_deg duty_min_pct duty_max_pct"]
    foreach row $rows {
        lassign $row code skew duty_min duty_max
        lappend lines [format "%d %.4f %.3f %.3f" $code $skew [expr {100.0 * $duty_min}] [expr {100.0 * $duty_max}]]
    }
    set channel [open [run_file trim_sweep.txt] w]
    puts $channel [join $lines \n]
    close $channel

    set skews [lmap row $rows {lindex $row 1}]
    report gate_skew_lowest_deg [lindex $skews 0]
    report gate_skew_centre_deg [lindex $skews $trim::centre]
    report gate_skew_highest_deg [lindex $skews end]
    set steps [trim::steps $skews]
    report step_largest_deg [dict get $steps largest]
    report step_largest_code [dict get $steps largest_code]
    report step_least_deg [dict get $steps least]
    report step_least_code [dict get $steps least_code]
    report steps_against [llength [dict get $steps against]]
    report gate_duty_min_pct [expr {100.0 * [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 2}]]}]
    report gate_duty_max_pct [expr {100.0 * [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 3}]]}]
}
