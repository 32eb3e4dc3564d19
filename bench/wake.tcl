source [file join [file dirname [info script]] common.tcl]

main {
    set data [wave::read [run_file wake.txt]]
    set ready [startup::ready $data]
    report wake_ns [expr {1e9 * ([dict get $ready ready] - [first $data v(wake_s)])}]
}
