set meas [file join [file dirname [file dirname [file normalize [info script]]]] meas]
source [file join $meas wave.tcl]

namespace eval lo_drive {
    variable corners {tt ss_cold ss_hot ff_cold}
    variable nominal {lo_emf 0.894 lo_duty 0.5}
    variable min_gain_db 5.0
    variable min_phase_deg 80.0
    variable max_phase_deg 100.0
}

# {corner settings} from a run folder named CORNER_frf_VALUE_NAME_VALUE...
proc lo_drive::folder {path} {
    variable corners
    set name [file tail $path]
    set start [string first _frf_ $name]
    set corner [string range $name 0 [expr {$start - 1}]]
    if {$start < 0 || $corner ni $corners} {
        error "$path names no corner of $corners"
    }

    return [list $corner [wave::run_settings $path [lrange [split [string range $name $start end] _] 1 end]]]
}

proc lo_drive::verdict {values} {
    variable min_gain_db
    variable min_phase_deg
    variable max_phase_deg
    if {![dict exists $values iq_phase_deg]} {
        return fails
    }
    set phase [dict get $values iq_phase_deg]
    if {[dict get $values gain_i_db] >= $min_gain_db && [dict get $values gain_q_db] >= $min_gain_db
            && $phase >= $min_phase_deg && $phase <= $max_phase_deg} {
        return ok
    }
    return fails
}

# one dict a run: corner lo_emf lo_duty values verdict
proc lo_drive::runs {sets} {
    variable nominal
    set runs {}
    foreach set $sets {
        set folders [glob -nocomplain -types d [file join $set spec conversion *]]
        if {[llength $folders] == 0} {
            error "no run folders in [file join $set spec conversion]"
        }
        foreach folder $folders {
            lassign [folder $folder] corner settings
            set path [file join $folder post.log]
            set values [wave::figures $path]
            foreach name {gain_i_db gain_q_db} {
                if {![dict exists $values $name]} {
                    error "$path has no $name"
                }
            }
            set settings [dict merge $nominal $settings]
            lappend runs [dict create corner $corner lo_emf [dict get $settings lo_emf] \
                lo_duty [dict get $settings lo_duty] values $values verdict [verdict $values]]
        }
    }
    return [order $runs]
}

# by lo_emf, then lo_duty, then corner in the specification's order
proc lo_drive::order {runs} {
    variable corners
    set keyed [lmap run $runs {
        list [dict get $run lo_emf] [dict get $run lo_duty] [lsearch -exact $corners [dict get $run corner]] $run
    }]
    foreach index {2 1 0} {
        set keyed [lsort -real -index $index $keyed]
    }
    return [lmap entry $keyed {lindex $entry 3}]
}

proc lo_drive::report {runs} {
    set format "%-8s %7s %8s %10s %10s %13s  %s"
    set lines [list [format $format corner lo_emf lo_duty gain_i_db gain_q_db iq_phase_deg verdict]]
    set converting 0
    foreach run $runs {
        set values [dict get $run values]
        set phase none
        if {[dict exists $values iq_phase_deg]} {
            set phase [format %.2f [dict get $values iq_phase_deg]]
        }
        if {[dict get $run verdict] eq "ok"} {
            incr converting
        }
        lappend lines [format $format [dict get $run corner] [format %.3f [dict get $run lo_emf]] \
            [format %.2f [dict get $run lo_duty]] [format %.2f [dict get $values gain_i_db]] \
            [format %.2f [dict get $values gain_q_db]] $phase [dict get $run verdict]]
    }
    lappend lines "" "$converting of [llength $runs] runs convert"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/lo_drive.tcl RUN_FOLDER..."
        exit 1
    }
    if {[catch {lo_drive::runs $argv} runs]} {
        puts stderr "lo_drive: $runs"
        exit 1
    }
    puts [lo_drive::report $runs]
    foreach run $runs {
        if {[dict get $run verdict] ne "ok"} {
            exit 1
        }
    }
}
