source [file join [file dirname [file dirname [file normalize [info script]]]] bench common.tcl]

# post.log of every run folder under a bench folder of signoff sim
proc run_logs {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set runs [lsort [glob -nocomplain -type d -directory $folder *]]
    if {[llength $runs] == 0} {
        error "$folder holds no run"
    }
    set logs {}
    foreach run $runs {
        lappend logs [file join $run post.log]
    }
    return $logs
}

proc figure {log name} {
    set values [read_values $log]
    if {![dict exists $values $name]} {
        error "$log has no $name"
    }
    return [dict get $values $name]
}

proc signed {value} {
    return [format %+.2f $value]
}

main {
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/compression_check.tcl STEPPED_FOLDER POINT_FOLDER"
    }
    lassign $argv stepped_folder point_folder

    set stepped_logs [run_logs $stepped_folder]
    if {[llength $stepped_logs] != 1} {
        error "$stepped_folder holds [llength $stepped_logs] runs of the stepped record, not one"
    }
    set stepped_gain [figure [lindex $stepped_logs 0] gain_small_db]
    set stepped_p1db [figure [lindex $stepped_logs 0] ip1db_dbm]

    # fixed-power runs in order of power, the lowest as the small-signal reference
    set points {}
    foreach log [run_logs $point_folder] {
        lappend points [list [figure $log pin_dbm] [figure $log gain_db]]
    }
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 3} {
        error "$point_folder holds [llength $points] fixed-power runs, at least 3 are needed"
    }
    set powers {}
    set gains {}
    foreach point $points {
        lappend powers [lindex $point 0]
        lappend gains [lindex $point 1]
    }
    set reference [lindex $gains 0]

    # a crossing between the reference and the next run would be read across a wide gap
    if {[lindex $gains 1] <= $reference - 1.0} {
        error [format "the run at %.2f dBm is already %.2f dB below the reference, so the runs do not bracket the 1 dB point" \
            [lindex $powers 1] [expr {$reference - [lindex $gains 1]}]]
    }
    set point_p1db [compression::p1db $powers $gains]

    puts "fixed-power runs"
    puts [format "%10s %10s %10s" "Pin (dBm)" "gain (dB)" "drop (dB)"]
    foreach power $powers gain $gains {
        puts [format "%10.2f %10.2f %10.2f" $power $gain [expr {$reference - $gain}]]
    }
    puts ""
    puts [format "%-24s %12s %12s %12s" "" "stepped" "fixed power" "difference"]
    puts [format "%-24s %12.2f %12.2f %12s" "small-signal gain (dB)" $stepped_gain $reference \
        [signed [expr {$reference - $stepped_gain}]]]
    puts [format "%-24s %12.2f %12.2f %12s" "input P1dB (dBm)" $stepped_p1db $point_p1db \
        [signed [expr {$point_p1db - $stepped_p1db}]]]
}
