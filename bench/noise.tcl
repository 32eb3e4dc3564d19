source [file join [file dirname [info script]] common.tcl]

main {
    puts "the noise figure is an estimate from .noise with the quads held, not a periodic noise analysis"

    # held state: gate0 and gate90 on, gate180 and gate270 off
    set held [read_values [run_file noise_hold.txt]]
    set supply [value $held v(vdd)]
    foreach gate {gate0 gate90} {
        set level [value $held v(xfe.$gate)]
        report ${gate}_v $level
        if {abs($level - $supply) > 0.05} {
            error "$gate is not held on: $level V against $supply V"
        }
    }
    foreach gate {gate180 gate270} {
        set level [value $held v(xfe.$gate)]
        report ${gate}_v $level
        if {abs($level) > 0.05} {
            error "$gate is not held off: $level V"
        }
    }

    # switch term from the held on-resistance at the corner temperature
    set ron [expr {([value $held ron_p] + [value $held ron_n]) / 2.0}]
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set density [noise::switch_density $::env(SIGNOFF_TEMP) $ron]
    report ron_ohm $ron

    # conversion gain from the switching run, one 20 mhz period after 20 ns; from
    # 30 ns in an 80 ns record g_c at ss_hot read 0.002 db lower
    set data [wave::read [run_file noise_gain.txt]]
    set fif [expr {[first $data v(ftone_hz)] - [first $data v(flo_hz)]}]
    lassign [dft::bin [wave::column $data time] [wave::column $data vi] $fif 20e-9 1] amplitude
    set gain [expr {$amplitude / ([first $data v(emf_v)] / 2.0)}]
    report gc_db [expr {20.0 * log10($gain)}]

    # rf noise factor at the quad input, without the switches and the baseband loads
    set flo [first $data v(flo_hz)]
    set band {}
    set near {}
    set rf_factors {}
    set source_ratio 1.0
    foreach point [contributions::read [run_file noise_devices.txt]] {
        lassign $point frequency densities
        set ratio [noise::source_ratio $densities {onoise_rsp onoise_rsn} [expr {$noise::source / 2.0}]]
        if {abs($ratio - 1.0) > abs($source_ratio - 1.0)} {
            set source_ratio $ratio
        }
        set f_rf [contributions::factor $densities {onoise_rsp onoise_rsn} {*.xquad_i.* *.xquad_q.* *xload_*}]
        set offset [expr {abs($frequency - $flo)}]
        set factor [noise::factor $f_rf $density $gain]
        puts [format "noise point %.4g MHz from the LO: F_rf %.4f dB, estimate %.4f dB" \
            [expr {($frequency - $flo) / 1e6}] [expr {10.0 * log10($f_rf)}] [expr {10.0 * log10($factor)}]]
        if {$offset >= 0.99e6 && $offset <= 20.01e6} {
            lappend band $factor
            lappend rf_factors $f_rf
        } elseif {abs($offset - 1e5) < 1e3} {
            lappend near $factor
        } else {
            error "noise point at $frequency Hz is neither in 1 to 20 MHz nor at 100 kHz"
        }
    }
    if {[llength $band] != 8 || [llength $near] != 2} {
        error "expected 8 band points and 2 points at 100 kHz, got [llength $band] and [llength $near]"
    }
    report source_ratio $source_ratio
    report f_rf_db [noise::average $rf_factors]
    report switch_term [expr {$density / (2.0 * $noise::boltzmann * $noise::t0 * $noise::source * $gain ** 2)}]
    report nf_dsb_db [noise::average $band]
    report nf_dsb_100k_db [noise::average $near]
}
