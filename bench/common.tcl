set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave dft rf iq gate noise compression startup contributions loop trim} {
    source [file join $root meas $library.tcl]
}

proc run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc report {name value} {
    if {![wave::number $value]} {
        error "$name is not a finite number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

proc first {data name} {
    return [lindex [wave::column $data $name] 0]
}

# I and Q at the if over one if period after 20 ns of settling, and the floor,
# the median of the if harmonics 2 to 12 of I; against 30 ns of settling the
# gains moved by at most 0.001 db at the four corners
proc baseband_tones {data} {
    set time [wave::column $data time]
    set fif [expr {[first $data v(frf_hz)] - [first $data v(flo_hz)]}]
    set start 20e-9
    lassign [dft::bin $time [wave::column $data vi] $fif $start 1] amplitude_i phase_i
    lassign [dft::bin $time [wave::column $data vq] $fif $start 1] amplitude_q phase_q
    set others {}
    foreach k {2 3 4 5 6 7 8 9 10 11 12} {
        lappend others [lindex [dft::bin $time [wave::column $data vi] [expr {$k * $fif}] $start $k] 0]
    }
    return [dict create start $start window [expr {1.0 / $fif}] floor [lindex [lsort -real $others] 5] \
        amplitude_i $amplitude_i phase_i $phase_i amplitude_q $amplitude_q phase_q $phase_q]
}

# I/Q phase only where both tones stand 20 dB above the floor
proc tones_clear {tones} {
    return [expr {min([dict get $tones amplitude_i], [dict get $tones amplitude_q]) > 10.0 * [dict get $tones floor]}]
}

# one name = value line each, as ngspice prints them
proc read_values {path} {
    set values [dict create]
    foreach line [split [wave::text $path] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![wave::number $value]} {
                error "$path: $name has no number ($value)"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc value {values name} {
    if {![dict exists $values $name]} {
        error "no value $name (have [dict keys $values])"
    }
    return [dict get $values $name]
}

# any error ends the run with a non-zero exit, so the bench fails
proc main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# ngspice in batch mode, failing on any error, aborted analysis or missing output
proc simulate {deck outputs} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck >$log 2>@1} message]
    set text [wave::text $log]
    foreach pattern {{Error} {aborted} {Timestep too small} {no simulations run}} {
        if {[string first $pattern $text] >= 0} {
            error "[file tail $deck]: ngspice reports '$pattern', see $log"
        }
    }
    if {$status} {
        error "[file tail $deck]: ngspice failed: $message"
    }
    foreach output $outputs {
        if {![file exists [run_file $output]]} {
            error "[file tail $deck]: no $output"
        }
    }
}
