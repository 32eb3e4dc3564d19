source [file join [file dirname [file dirname [file normalize [info script]]]] meas wave.tcl]

namespace eval skew {
    variable figures {iq_phase_deg gate_skew_deg image_rejection_db gate_duty_min_pct gate_duty_max_pct}
    variable min_samples 3
}

# every line of a post.log is one figure
proc skew::read_log {path} {
    set values [dict create]
    set number 0
    foreach line [split [wave::text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![wave::number $value]} {
            error "$path line $number is not a figure: $line"
        }
        if {[dict exists $values $name]} {
            error "$path gives $name twice"
        }
        dict set values $name $value
    }
    return $values
}

# sample number -> figures of each RUN/spec/conversion/*sample*/post.log, in sample order
proc skew::samples {run} {
    variable figures
    variable min_samples
    set folders [glob -nocomplain -types d [file join $run spec conversion *sample*]]
    set numbered {}
    foreach folder $folders {
        if {![regexp {_sample_(\d+)$} $folder -> sample]} {
            error "$folder names no sample number"
        }
        lappend numbered [list [scan $sample %d] $folder]
    }
    if {[llength $numbered] < $min_samples} {
        error "[llength $numbered] samples in [file join $run spec conversion], the fit needs $min_samples or more"
    }

    set result [dict create]
    foreach entry [lsort -integer -index 0 $numbered] {
        lassign $entry sample folder
        set path [file join $folder post.log]
        set values [read_log $path]
        set row {}
        foreach name $figures {
            if {![dict exists $values $name]} {
                error "$path has no $name"
            }
            lappend row [dict get $values $name]
        }
        dict set result $sample $row
    }
    return $result
}

proc skew::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation
proc skew::sigma {values} {
    set centre [mean $values]
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + ($x - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# least squares of ys on xs: {slope intercept residual_sigma}
proc skew::fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        error "the fit needs three or more pairs"
    }
    set x_mean [mean $xs]
    set y_mean [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx == 0.0} {
        error "the gate skew is the same in every sample, so it has no slope"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$y_mean - $slope * $x_mean}]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - $intercept - $slope * $x) ** 2}]
    }
    return [list $slope $intercept [expr {sqrt($sum / ($count - 2))}]]
}

proc skew::report {run} {
    set samples [samples $run]
    set format "%-8s %16s %14s %19s %13s %13s"
    set digits {%.3f %.3f %.2f %.2f %.2f}
    set lines [list [format $format sample phase_error_deg gate_skew_deg image_rejection_db \
        duty_min_pct duty_max_pct]]
    set columns {{} {} {} {} {}}
    dict for {sample row} $samples {
        set row [lreplace $row 0 0 [expr {[lindex $row 0] - 90.0}]]
        set index 0
        foreach value $row {
            lset columns $index [concat [lindex $columns $index] $value]
            incr index
        }
        lappend lines [format $format $sample {*}[lmap digit $digits value $row {format $digit $value}]]
    }
    set sigmas [lmap values $columns {sigma $values}]
    lappend lines [format $format sigma {*}[lmap digit $digits value $sigmas {format $digit $value}]]

    lassign [fit [lindex $columns 1] [lindex $columns 0]] slope intercept residual
    lappend lines "" [format "slope of the phase error on the gate skew: %.3f deg/deg" $slope] \
        [format "residual sigma: %.3f deg" $residual]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/skew.tcl RUN_FOLDER"
        exit 1
    }
    if {[catch {puts [skew::report [lindex $argv 0]]} message]} {
        puts stderr "skew: $message"
        exit 1
    }
}
