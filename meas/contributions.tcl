namespace eval contributions {
    variable tolerance 0.01
}

# Points of a file of 'point F' lines, each followed by ngspice's 'print all'
# of one noise run: a list of {frequency {name density ...}}.
proc contributions::read {path} {
    set text [wave::text $path]

    set points {}
    set frequency ""
    foreach line [split $text \n] {
        if {[regexp {^point\s+(\S+)\s*$} $line -> word]} {
            if {$frequency ne ""} {
                lappend points [list $frequency $densities]
            }
            if {![wave::number $word]} {
                error "contributions: point '$word' is not a frequency"
            }
            set frequency $word
            set densities [dict create]
        } elseif {[regexp {^([io]noise_.+?)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {$frequency eq ""} {
                error "contributions: $name comes before any point"
            }
            if {![wave::number $value]} {
                error "contributions: $name has no number ($value)"
            }
            dict set densities $name $value
        }
    }
    if {$frequency eq ""} {
        error "contributions: $path holds no point"
    }
    lappend points [list $frequency $densities]
    return $points
}

# Device totals: a name is a generator inside a device when another name
# followed by an underscore begins it.
proc contributions::devices {densities} {
    set names [lsort [dict keys $densities]]
    set found {}
    foreach name $names {
        if {$name in {onoise_spectrum inoise_spectrum}} {
            continue
        }
        set inner 0
        foreach other $names {
            if {$other ne $name && [string first ${other}_ $name] == 0} {
                set inner 1
                break
            }
        }
        if {!$inner} {
            lappend found $name
        }
    }
    return $found
}

# Noise factor at the output: everything but the excluded devices over the
# sources. Patterns are glob patterns on the vector names.
proc contributions::factor {densities sources excluded} {
    variable tolerance
    if {![dict exists $densities onoise_spectrum]} {
        error "contributions: no onoise_spectrum"
    }
    set total 0.0
    set source 0.0
    set left_out 0.0
    set matched {}
    foreach name [devices $densities] {
        set power [expr {[dict get $densities $name] ** 2}]
        set total [expr {$total + $power}]
        foreach pattern $sources {
            if {[string match $pattern $name]} {
                set source [expr {$source + $power}]
                lappend matched $pattern
            }
        }
        foreach pattern $excluded {
            if {[string match $pattern $name]} {
                set left_out [expr {$left_out + $power}]
                break
            }
        }
    }
    foreach pattern $sources {
        if {$pattern ni $matched} {
            error "contributions: no source matches $pattern"
        }
    }
    set spectrum [expr {[dict get $densities onoise_spectrum] ** 2}]
    if {abs($total - $spectrum) > $tolerance * $spectrum} {
        error "contributions: devices sum to $total, the spectrum is $spectrum"
    }
    return [expr {($total - $left_out) / $source}]
}
