source [file join [file dirname [info script]] common.tcl]

proc complex_column {data name} {
    set result {}
    foreach re [wave::column $data $name.re] im [wave::column $data $name.im] {
        lappend result [list $re $im]
    }
    return $result
}

# mixed-mode z-parameters: differential against 100 ohm, common mode against 25 ohm
proc least_mu {mode reference} {
    set drive1 [wave::read [run_file stability_${mode}1.txt]]
    set drive2 [wave::read [run_file stability_${mode}2.txt]]
    set frequencies [wave::column $drive1 frequency]
    if {$frequencies ne [wave::column $drive2 frequency]} {
        error "the two $mode runs have different frequencies"
    }
    set sets {}
    foreach z11 [complex_column $drive1 z11] z21 [complex_column $drive1 z21] \
            z12 [complex_column $drive2 z12] z22 [complex_column $drive2 z22] {
        lappend sets [rf::s_from_z $z11 $z12 $z21 $z22 $reference]
    }
    return [rf::mu_min $frequencies $sets]
}

proc buffer_margin {} {
    set data [wave::read [run_file stability_loop.txt]]
    set gains {}
    foreach vv [complex_column $data v(gate_v)] iv [complex_column $data i(vprobe_v)] \
            vi [complex_column $data v(gate_i)] ii [complex_column $data i(vprobe_i)] {
        lappend gains [loop::tian $vv $iv $vi $ii]
    }
    return [loop::margin [wave::column $data frequency] $gains]
}

main {
    lassign [least_mu d 100.0] differential differential_hz
    lassign [least_mu c 25.0] common common_hz
    report mu_differential $differential
    report mu_differential_hz $differential_hz
    report mu_common $common
    report mu_common_hz $common_hz
    report lna_mu_min [expr {min($differential, $common)}]
    lassign [buffer_margin] margin unity
    report buffer_unity_hz $unity
    report buffer_pm_deg $margin
}
