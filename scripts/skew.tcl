set meas [file join [file dirname [file dirname [file normalize [info script]]]] meas]
source [file join $meas wave.tcl]
source [file join $meas iq.tcl]
source [file join $meas stats.tcl]

namespace eval skew {
    variable figures {gain_i_db gain_q_db iq_phase_deg image_rejection_db gate_skew_deg}
    variable nodes {amp mid drive gate}
    variable header {node chain rise_deg fall_deg}
    variable min_samples 3
    variable min_rejection_db 30.0
    variable trim_figures {image_rejection_db trim_code image_rejection_trimmed_db residual_deg readings}
    variable min_trimmed_db 40.0
    variable min_drift_db 35.0
}

# node -> chain -> {rise fall} from an edges.txt, every row exactly once
proc skew::read_edges {path} {
    variable nodes
    variable header
    set edges [dict create]
    set number 0
    set started 0
    foreach line [split [wave::text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {!$started} {
            if {$words ne $header} {
                error "$path line $number is not the header '$header': $line"
            }
            set started 1
            continue
        }
        lassign $words node chain rise fall
        if {[llength $words] != 4 || $node ni $nodes || $chain ni $stats::chains
                || ![phase $rise] || ![phase $fall]} {
            error "$path line $number is not an edge row: $line"
        }
        if {[dict exists $edges $node $chain]} {
            error "$path line $number gives $node $chain twice"
        }
        dict set edges $node $chain [list $rise $fall]
    }
    if {!$started} {
        error "$path is empty"
    }
    foreach node $nodes {
        foreach chain $stats::chains {
            if {![dict exists $edges $node $chain]} {
                error "$path has no row for $node $chain"
            }
        }
    }
    return $edges
}

proc skew::phase {word} {
    return [expr {[wave::number $word] && $word >= 0.0 && $word < 360.0}]
}

# sample number -> {figures edges} of each RUN/spec/conversion/*sample*, in sample order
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
        error "[llength $numbered] samples in [file join $run spec conversion], the report needs $min_samples or more"
    }

    set result [dict create]
    foreach entry [lsort -integer -index 0 $numbered] {
        lassign $entry sample folder
        set path [file join $folder post.log]
        set values [wave::figures $path 1]
        foreach name $figures {
            if {![dict exists $values $name]} {
                error "$path has no $name"
            }
        }
        dict set result $sample [list $values [read_edges [file join $folder edges.txt]]]
    }
    return $result
}

# least squares of ys on xs: {slope intercept residual_sigma}
proc skew::fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        error "the fit needs three or more pairs"
    }
    set x_mean [stats::mean $xs]
    set y_mean [stats::mean $ys]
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

# {least count_under} of the image rejections
proc skew::rejection {values} {
    variable min_rejection_db
    set under 0
    foreach value $values {
        if {$value < $min_rejection_db} {
            incr under
        }
    }
    return [list [tcl::mathfunc::min {*}$values] $under]
}

# {sigma_50 sigma_25 rise_sigma fall_sigma} of one node over the samples
proc skew::stage {samples node} {
    set fifties {}
    set quarters {}
    dict for {sample entry} $samples {
        set figures [stats::quadrature [dict get [lindex $entry 1] $node]]
        lappend fifties [dict get $figures 50]
        lappend quarters [dict get $figures 25]
    }

    # each chain's edges against its own lo phase
    set rise_sigmas {}
    set fall_sigmas {}
    foreach chain $stats::chains {
        set rises {}
        set falls {}
        dict for {sample entry} $samples {
            lassign [dict get [lindex $entry 1] $node $chain] rise fall
            lappend rises [expr {$rise - $chain}]
            lappend falls [expr {$fall - $chain}]
        }
        lappend rise_sigmas [stats::circular_sigma $rises]
        lappend fall_sigmas [stats::circular_sigma $falls]
    }
    return [list [stats::sigma $fifties] [stats::sigma $quarters] \
        [stats::rms $rise_sigmas] [stats::rms $fall_sigmas]]
}

proc skew::report {run} {
    variable nodes
    variable min_rejection_db
    set samples [samples $run]

    # one line a sample
    set format "%-8s %14s %16s %19s %14s %12s %12s"
    set lines [list [format $format sample gain_ratio_db phase_error_deg image_rejection_db \
        gate_skew_deg gate_25_deg gate_50_deg]]
    set ratios {}
    set errors {}
    set rejections {}
    set skews {}
    dict for {sample entry} $samples {
        lassign $entry values edges
        set ratio [expr {[dict get $values gain_q_db] - [dict get $values gain_i_db]}]
        set phase_error [expr {[dict get $values iq_phase_deg] - 90.0}]
        set rejection [dict get $values image_rejection_db]
        set skew [dict get $values gate_skew_deg]
        set gate [stats::quadrature [dict get $edges gate]]
        lappend ratios $ratio
        lappend errors $phase_error
        lappend rejections $rejection
        lappend skews $skew
        lappend lines [format $format $sample [format %.3f $ratio] [format %.3f $phase_error] \
            [format %.2f $rejection] [format %.3f $skew] [format %.3f [dict get $gate 25]] \
            [format %.3f [dict get $gate 50]]]
    }

    # spread over the samples
    set phase [stats::summary $errors]
    lassign [rejection $rejections] least under
    lappend lines "" \
        [format "phase error over %d samples: mean %.3f deg, sigma %.3f deg, rms %.3f deg, 95 %% upper bound of the rms %.3f deg" \
            [dict get $phase count] [dict get $phase mean] [dict get $phase sigma] \
            [dict get $phase rms] [dict get $phase bound]] \
        [format "gain ratio: mean %.3f dB, sigma %.3f dB" [stats::mean $ratios] [stats::sigma $ratios]] \
        [format "image rejection: least %.2f dB, %d samples under %g dB" $least $under $min_rejection_db]

    lassign [fit $skews $errors] slope intercept residual
    lappend lines "" [format "slope of the phase error on the gate skew: %.3f deg/deg" $slope] \
        [format "residual sigma: %.3f deg" $residual]

    # sigmas over the samples, stage by stage
    set format "%-8s %13s %13s %15s %15s"
    lappend lines "" [format $format node sigma_50_deg sigma_25_deg rise_sigma_deg fall_sigma_deg]
    foreach node $nodes {
        lappend lines [format $format $node {*}[lmap value [stage $samples $node] {format %.3f $value}]]
    }
    return [join $lines \n]
}

# sample number -> figures of each RUN/spec/BENCH/*sample*/command.log of the trim
# bench, with the drift figures where the bench ran them
proc skew::trim_samples {run bench} {
    variable trim_figures
    variable min_samples
    set folders [glob -nocomplain -types d [file join $run spec $bench *sample*]]
    if {[llength $folders] < $min_samples} {
        error "[llength $folders] samples in [file join $run spec $bench], the report needs $min_samples or more"
    }
    set result [dict create]
    foreach folder $folders {
        if {![regexp {_sample_(\d+)$} $folder -> sample]} {
            error "$folder names no sample number"
        }
        set path [file join $folder command.log]
        set values [wave::figures $path]
        foreach name $trim_figures {
            if {![dict exists $values $name]} {
                error "$path has no $name"
            }
        }
        dict set result [scan $sample %d] $values
    }
    return [lsort -integer -stride 2 -index 0 $result]
}

# untrimmed and trimmed image rejection a sample, the least of each, and the
# bound of the rms residual phase error
proc skew::trim_report {run {bench trim}} {
    variable min_rejection_db
    variable min_trimmed_db
    variable min_drift_db
    set samples [trim_samples $run $bench]
    set drift [expr {[dict exists [lindex $samples 1] image_rejection_cold_db]}]

    set format "%-8s %22s %6s %20s %14s"
    set header [list sample untrimmed_rejection_db code trimmed_rejection_db residual_deg]
    if {$drift} {
        append format " %18s %17s"
        lappend header rejection_cold_db rejection_hot_db
    }
    set lines [list [format $format {*}$header]]
    set untrimmed {}
    set trimmed {}
    set residuals {}
    set cold {}
    set hot {}
    dict for {sample values} $samples {
        set row [list $sample [format %.2f [dict get $values image_rejection_db]] \
            [format %d [expr {int([dict get $values trim_code])}]] \
            [format %.2f [dict get $values image_rejection_trimmed_db]] [format %.3f [dict get $values residual_deg]]]
        lappend untrimmed [dict get $values image_rejection_db]
        lappend trimmed [dict get $values image_rejection_trimmed_db]
        lappend residuals [dict get $values residual_deg]
        if {$drift} {
            foreach name {cold hot} {
                if {![dict exists $values image_rejection_${name}_db]} {
                    error "sample $sample has no image_rejection_${name}_db"
                }
                lappend $name [dict get $values image_rejection_${name}_db]
                lappend row [format %.2f [dict get $values image_rejection_${name}_db]]
            }
        }
        lappend lines [format $format {*}$row]
    }

    set residual [stats::summary $residuals]
    lassign [rejection $untrimmed] least under
    set trimmed_under [llength [lmap value $trimmed {expr {$value < $min_trimmed_db ? $value : [continue]}}]]
    lappend lines "" \
        [format "untrimmed image rejection: least %.2f dB, %d samples under %g dB" $least $under $min_rejection_db] \
        [format "trimmed image rejection: least %.2f dB, %d samples under %g dB" \
            [tcl::mathfunc::min {*}$trimmed] $trimmed_under $min_trimmed_db] \
        [format "residual phase error over %d samples: mean %.3f deg, rms %.3f deg, 95 %% upper bound of the rms %.3f deg" \
            [dict get $residual count] [dict get $residual mean] [dict get $residual rms] [dict get $residual bound]]
    if {$drift} {
        foreach name {cold hot} temp {-20 85} {
            set values [set $name]
            set count [llength [lmap value $values {expr {$value < $min_drift_db ? $value : [continue]}}]]
            lappend lines [format "code kept at %s C: least %.2f dB, %d samples under %g dB" \
                $temp [tcl::mathfunc::min {*}$values] $count $min_drift_db]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 3 && [lindex $argv 0] eq "-trim"} {
        if {[catch {puts [skew::trim_report [lindex $argv 1] [lindex $argv 2]]} message]} {
            puts stderr "skew: $message"
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/skew.tcl RUN_FOLDER, or -trim RUN_FOLDER BENCH"
        exit 1
    }
    if {[catch {puts [skew::report [lindex $argv 0]]} message]} {
        puts stderr "skew: $message"
        exit 1
    }
}
