namespace eval wave {}

# a finite number as ngspice prints it; Tcl's own test also takes nan and inf
proc wave::number {word} {
    return [expr {[string is double -strict $word] && ![string match -nocase *nan* $word]
        && ![string match -nocase *inf* $word]}]
}

proc wave::text {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Read an ngspice wrdata file written with wr_vecnames. A complex vector fills
# two columns under one name, so those become NAME.re and NAME.im.
proc wave::read {path} {
    set text [text $path]

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "wave: $path is empty"
    }
    if {[llength $lines] < 2} {
        error "wave: $path has a header and no data"
    }

    set names [columns [lindex $lines 0] $path]
    set width [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] != $width} {
            error "wave: $path line $row has [llength $cells] cells, header has $width"
        }
        foreach name $names cell $cells {
            if {![number $cell]} {
                error "wave: $path line $row has a non-numeric cell '$cell'"
            }
            dict lappend data $name [expr {double($cell)}]
        }
    }
    return $data
}

proc wave::columns {header path} {
    set raw [regexp -all -inline {\S+} $header]
    set names {}
    set count [llength $raw]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $raw $i]
        if {[string is double -strict $name]} {
            error "wave: $path has no header line"
        }
        if {$i + 1 < $count && [lindex $raw [expr {$i + 1}]] eq $name} {
            lappend names $name.re $name.im
            incr i
        } else {
            lappend names $name
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "wave: $path repeats a column name"
    }
    return $names
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "wave: no column '$name' (have [dict keys $data])"
    }
    return [dict get $data $name]
}

# name -> value of the "name = value" lines of a post.log. Strict, every other
# line but a blank one fails; else other lines are notes and are passed over.
proc wave::figures {path {strict 0}} {
    set values [dict create]
    set number 0
    foreach line [split [text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {$strict} {
                error "$path line $number is not a figure: $line"
            }
            continue
        }
        if {![number $value]} {
            error "$path line $number is not a figure: $line"
        }
        if {[dict exists $values $name]} {
            error "$path line $number gives $name twice"
        }
        dict set values $name $value
    }
    return $values
}

# Time average of a piecewise-linear record over start to stop, which must lie
# inside the record
proc wave::mean {times values start stop} {
    lassign [window $times $values $start $stop] times values
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] x0 [lrange $values 0 end-1] x1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($t1 - $t0) * ($x0 + $x1)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# largest value over start to stop, the ends interpolated
proc wave::peak {times values start stop} {
    lassign [window $times $values $start $stop] times values
    return [tcl::mathfunc::max {*}$values]
}

# the samples inside start to stop, with a point interpolated at each end
proc wave::window {times values start stop} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "wave: need matching time and value lists of two or more"
    }
    if {!($stop > $start)} {
        error "wave: window $start to $stop is empty"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "wave: window $start to $stop lies outside the record"
    }
    set inside_times [list $start]
    set inside_values [list [at $times $values $start]]
    foreach t $times x $values {
        if {$t > $start && $t < $stop} {
            lappend inside_times $t
            lappend inside_values $x
        }
    }
    lappend inside_times $stop
    lappend inside_values [at $times $values $stop]
    return [list $inside_times $inside_values]
}

# value at time t by linear interpolation
proc wave::at {times values t} {
    set previous_t [lindex $times 0]
    set previous_x [lindex $values 0]
    foreach time $times x $values {
        if {$time >= $t} {
            if {$time == $previous_t} {
                return $x
            }
            return [expr {$previous_x + ($x - $previous_x) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_x $x
    }
    error "wave: time $t lies after the record"
}

# Settings of a run folder from the words of its name after the corner, NAME
# VALUE in turn. A parameter's name can hold underscores, its value cannot.
proc wave::run_settings {path words} {
    set settings [dict create]
    set names {}
    foreach word $words {
        if {[number $word] && [llength $names] > 0} {
            set parameter [join $names _]
            if {[dict exists $settings $parameter]} {
                error "$path sets $parameter twice"
            }
            dict set settings $parameter $word
            set names {}
        } elseif {[regexp {^[A-Za-z][A-Za-z0-9]*$} $word]} {
            lappend names $word
        } else {
            error "$path has '$word' where a parameter's name or value belongs"
        }
    }
    if {[llength $names] > 0} {
        error "$path ends in [join $names _] without a value"
    }
    return $settings
}
