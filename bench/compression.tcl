source [file join [file dirname [info script]] common.tcl]

main {
    lassign [compression::record [wave::read [run_file compression.txt]]] powers gains
    foreach power $powers gain $gains k [lsearch -all $powers *] {
        puts [format "step %d: %.2f dBm, gain %.2f dB" $k $power $gain]
    }
    report gain_small_db [lindex $gains 0]
    report ip1db_dbm [compression::p1db $powers $gains]
}
