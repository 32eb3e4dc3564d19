set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave dft rf iq gate noise compression startup contributions loop} {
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
