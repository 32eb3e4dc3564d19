namespace eval trim {
    variable lowest 0
    variable centre 32
    variable highest 63
}

# I and Q tones over one if period from start
proc trim::reading {time vi vq fif start} {
    lassign [dft::bin $time $vi $fif $start 1] amplitude_i phase_i
    lassign [dft::bin $time $vq $fif $start 1] amplitude_q phase_q
    return [dict create amplitude_i $amplitude_i phase_i $phase_i amplitude_q $amplitude_q phase_q $phase_q]
}

# The smaller of the moves from the centre code to the highest and to the lowest,
# each counted positive on its own side. The i/q phase rises with the code, so a
# move on the wrong side, or both on one side, reads negative.
proc trim::reach {centre lowest highest} {
    foreach name {centre lowest highest} {
        if {![wave::number [set $name]]} {
            error "trim: $name phase is not a finite number: '[set $name]'"
        }
    }
    set up [iq::wrap [expr {$highest - $centre}]]
    set down [iq::wrap [expr {$centre - $lowest}]]
    return [expr {min($up, $down)}]
}

# the code that takes a phase error to zero at slope deg a code, inside the code range
proc trim::predict {code error slope} {
    variable lowest
    variable highest
    foreach name {code error slope} {
        if {![wave::number [set $name]]} {
            error "trim: $name is not a finite number: '[set $name]'"
        }
    }
    if {$slope == 0} {
        error "trim: a slope of zero predicts no code"
    }
    set target [expr {round($code - $error / $slope)}]
    return [expr {max($lowest, min($highest, $target))}]
}

# The search of one sample. reader is a command that takes a code and returns
# {phase_error image_rejection_db} there. It reads the centre code, the code that
# the design's slope predicts, and where the residual still exceeds half a step,
# the code that the slope between the two readings predicts, or the next code when
# that is the same one. The result keeps every reading and the best of them.
proc trim::search {reader slope} {
    variable centre
    set readings [dict create]
    set code $centre
    set error [take $reader $code readings]
    set next [predict $code $error $slope]
    if {$next != $code} {
        set previous $error
        set error [take $reader $next readings]
        if {abs($error) > abs($slope) / 2.0} {
            set measured [expr {($error - $previous) / double($next - $code)}]

            # a reading that contradicts the design's sign keeps the design's slope
            if {$measured * $slope <= 0} {
                set measured $slope
            }
            set code $next
            set next [predict $code $error $measured]
            if {$next == $code} {
                set next [predict $code [expr {$error > 0 ? abs($measured) : -abs($measured)}] $measured]
            }
            if {![dict exists $readings $next]} {
                take $reader $next readings
            }
        }
    }

    set best $centre
    dict for {tried reading} $readings {
        if {[lindex $reading 1] > [lindex [dict get $readings $best] 1]} {
            set best $tried
        }
    }
    return [dict create readings $readings code $best \
        untrimmed_db [lindex [dict get $readings $centre] 1] \
        trimmed_db [lindex [dict get $readings $best] 1] \
        residual_deg [lindex [dict get $readings $best] 0]]
}

proc trim::take {reader code readings_name} {
    upvar 1 $readings_name readings
    set reading [{*}$reader $code]
    if {[llength $reading] != 2} {
        error "trim: the reading at code $code is not a phase error and an image rejection: '$reading'"
    }
    foreach value $reading {
        if {![wave::number $value]} {
            error "trim: the reading at code $code is not a number: '$value'"
        }
    }
    dict set readings $code $reading
    return [lindex $reading 0]
}

# {first last}: indices of the samples from the last at or before start to the
# first at or after stop, a window that must lie inside the record
proc trim::span {times start stop} {
    foreach name {start stop} {
        if {![wave::number [set $name]]} {
            error "trim: window $name is not a finite number: '[set $name]'"
        }
    }
    if {[llength $times] < 2 || $start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "trim: window $start to $stop does not lie inside the record"
    }
    set first [lsearch -sorted -increasing -real -bisect $times $start]
    set last [lsearch -sorted -increasing -real -bisect $times $stop]
    if {[lindex $times $last] < $stop} {
        incr last
    }
    return [list $first $last]
}

# {skew duty_min duty_max} of the quad gates over start to stop, read from the
# samples of that window alone
proc trim::gates {times gates level period start stop} {
    if {[llength $gates] != 4} {
        error "trim: need the four quad gates, not [llength $gates]"
    }
    lassign [span $times $start $stop] first last
    return [gate::timing [lrange $times $first $last] [lmap values $gates {lrange $values $first $last}] \
        $level $period $start $stop]
}

# code -> {first last}: the times of the first and the last sample of each code
# of a sweep record, every code of the trim held once, in one run of samples
proc trim::segments {times codes} {
    variable lowest
    variable highest
    if {[llength $times] != [llength $codes] || [llength $times] < 2} {
        error "trim: need matching time and code lists of two or more"
    }
    set segments [dict create]
    set previous {}
    foreach t $times code $codes {
        if {![wave::number $code] || $code != floor($code)} {
            error "trim: code '$code' at $t s is not a whole number"
        }
        set code [expr {int($code)}]
        if {$code < $lowest || $code > $highest} {
            error "trim: code $code at $t s is outside $lowest to $highest"
        }
        if {$code ne $previous} {
            if {[dict exists $segments $code]} {
                error "trim: code $code returns at $t s"
            }
            dict set segments $code [list $t $t]
            set previous $code
        } else {
            dict set segments $code [list [lindex [dict get $segments $code] 0] $t]
        }
    }
    for {set code $lowest} {$code <= $highest} {incr code} {
        if {![dict exists $segments $code]} {
            error "trim: the record never holds code $code"
        }
    }
    return $segments
}

# {code skew duty_min duty_max} at every code of a sweep record, each read over
# the last periods lo periods that the record holds the code
proc trim::sweep {times codes gates level period periods} {
    variable lowest
    variable highest
    foreach name {level period periods} {
        if {![wave::number [set $name]]} {
            error "trim: $name is not a finite number: '[set $name]'"
        }
    }
    if {$period <= 0 || $periods < 2} {
        error "trim: a period of $period s and $periods periods make no window"
    }
    set window [expr {$periods * $period}]
    set segments [segments $times $codes]
    set rows {}
    for {set code $lowest} {$code <= $highest} {incr code} {
        lassign [dict get $segments $code] first last
        if {$last - $first < $window} {
            error [format "trim: code %d is held for %.3f ns, less than its window of %.3f ns" \
                $code [expr {1e9 * ($last - $first)}] [expr {1e9 * $window}]]
        }
        if {[catch {gates $times $gates $level $period [expr {$last - $window}] $last} reading]} {
            regsub {^trim: } $reading {} reading
            error "trim: code $code: $reading"
        }
        lappend rows [list $code {*}$reading]
    }
    return $rows
}

# Steps of the skew between adjacent codes, each counted along the whole move from
# the lowest code to the highest: largest is the largest step either way and
# least the smallest along the move, negative where a step goes against it, each
# with the code below it, the first skew's being 0. against lists the codes below
# the steps that do not move along it.
proc trim::steps {skews} {
    if {[llength $skews] < 2} {
        error "trim: steps need two or more skews"
    }
    foreach skew $skews {
        if {![wave::number $skew]} {
            error "trim: skew is not a finite number: '$skew'"
        }
    }
    set steps {}
    foreach previous [lrange $skews 0 end-1] next [lrange $skews 1 end] {
        lappend steps [iq::wrap [expr {$next - $previous}]]
    }
    set move [tcl::mathop::+ 0.0 {*}$steps]
    if {$move == 0.0} {
        error "trim: the skew ends where it starts, so its steps have no direction"
    }
    set direction [expr {$move > 0 ? 1.0 : -1.0}]

    set largest 0.0
    set largest_code 0
    set least {}
    set least_code 0
    set against {}
    set code 0
    foreach step $steps {
        set along [expr {$direction * $step}]
        if {abs($along) > $largest} {
            set largest [expr {abs($along)}]
            set largest_code $code
        }
        if {$least eq "" || $along < $least} {
            set least $along
            set least_code $code
        }
        if {$along <= 0} {
            lappend against $code
        }
        incr code
    }
    return [dict create direction [expr {int($direction)}] largest $largest largest_code $largest_code \
        least $least least_code $least_code against $against]
}
