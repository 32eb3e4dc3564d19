source [file join [file dirname [info script]] common.tcl]

main {
    set ready [startup::ready [wave::read [run_file startup.txt]]]
    report vcm_v [dict get $ready vcm]
    report startup_ns [expr {1e9 * [dict get $ready ready]}]
}
