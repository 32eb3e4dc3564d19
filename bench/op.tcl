source [file join [file dirname [info script]] common.tcl]

# ngspice notes each failed stepping and the transient fallback in the run log
main {
    set log [wave::text [run_file run.log]]
    foreach figure {idd_ma sleep_ua} {
        if {![regexp "$figure = " $log]} {
            error "run.log holds no operating point with $figure"
        }
    }
    set direct 1
    foreach note {{gmin stepping failed} {source stepping failed} {Transient op started}} {
        if {[string first $note $log] >= 0} {
            set direct 0
        }
    }
    report op_direct $direct
}
