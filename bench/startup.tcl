source [file join [file dirname [info script]] common.tcl]

main {
    set data [wave::read [run_file startup.txt]]
    set time [wave::column $data time]
    set flo [first $data v(flo_hz)]
    set fif [expr {[first $data v(frf_hz)] - $flo}]
    set period [expr {1.0 / $flo}]
    set supply [lindex [wave::column $data v(vdd)] end]

    # quad gates, the chain's 50 % phases: 90 % swing at 45 to 55 % duty, each lo period
    set gates {}
    foreach gate {gate0 gate90 gate180 gate270} {
        lappend gates [startup::windows $time [wave::column $data v(xfe.$gate)] $period [expr {$supply / 2.0}] 0.0]
    }

    # quad nodes within 20 mv of vcm, which is read at the end of the record
    set vcm [dict get [lindex [startup::windows $time [wave::column $data v(xfe.vcm)] $period 0.0 0.0] end] mean]
    set quads {}
    foreach node {mp mn} {
        lappend quads [startup::windows $time [wave::column $data v(xfe.$node)] $period $vcm 0.0]
    }

    # i tone within 1 db of its last if period
    set amplitudes {}
    set windows [expr {int(floor([lindex $time end] * $fif * (1 + 1e-9)))}]
    for {set k 0} {$k < $windows} {incr k} {
        lappend amplitudes [lindex [dft::bin $time [wave::column $data vi] $fif [expr {$k / $fif}] 1] 0]
    }
    set settled [lindex $amplitudes end]

    set ends {}
    set flags {}
    set index 0
    foreach window [lindex $gates 0] {
        set end [dict get $window end]
        set ok 1
        foreach gate $gates {
            set one [lindex $gate $index]
            set swing [expr {[dict get $one max] - [dict get $one min]}]
            set duty [dict get $one duty]
            if {$swing < 0.9 * $supply || $duty < 0.45 || $duty > 0.55} {
                set ok 0
            }
        }
        foreach node $quads {
            if {abs([dict get [lindex $node $index] mean] - $vcm) > 0.02} {
                set ok 0
            }
        }
        set k [expr {min($windows - 1, int(floor($end * $fif)))}]
        set amplitude [lindex $amplitudes $k]
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $settled)) > 1.0} {
            set ok 0
        }
        lappend ends $end
        lappend flags $ok
        incr index
    }
    report vcm_v $vcm
    report startup_ns [expr {1e9 * [startup::settled $ends $flags]}]
}
