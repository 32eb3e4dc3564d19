set meas [file join [file dirname [file dirname [file normalize [info script]]]] meas]
foreach library {wave iq trim} {
    source [file join $meas $library.tcl]
}

namespace eval trim_sweep {
    variable corners {tt ss_cold ss_hot ff_cold}
    variable drives {0.894 0.633}
    variable nominal {lo_emf 0.894}
    variable compression_corner ss_cold
    variable header {code gate_skew_deg duty_min_pct duty_max_pct}
    variable min_reach_deg 12.0
    variable max_step_deg 1.2
}

# {corner settings} from a run folder named CORNER or CORNER_NAME_VALUE...
proc trim_sweep::folder {path} {
    variable corners
    set name [file tail $path]
    set corner {}
    foreach candidate $corners {
        if {$name eq $candidate || [string first ${candidate}_ $name] == 0} {
            set corner $candidate
        }
    }
    if {$corner eq ""} {
        error "$path names no corner of $corners"
    }

    return [list $corner [wave::run_settings $path [lrange [split [string range $name [string length $corner] end] _] 1 end]]]
}

# the one run folder of bench in set at corner whose settings hold wanted, a
# setting missing from its name at the fixture's value
proc trim_sweep::pick {set bench corner wanted} {
    variable nominal
    set base [file join $set spec $bench]
    set folders [glob -nocomplain -types d [file join $base *]]
    if {[llength $folders] == 0} {
        error "no run folders in $base"
    }
    set found {}
    foreach folder $folders {
        lassign [folder $folder] name settings
        set settings [dict merge $nominal $settings]
        if {$name ne $corner} {
            continue
        }
        set match 1
        dict for {parameter value} $wanted {
            if {![dict exists $settings $parameter] || [dict get $settings $parameter] != $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $folder
        }
    }
    set what "$bench run at $corner"
    dict for {parameter value} $wanted {
        append what " $parameter $value"
    }
    if {[llength $found] == 0} {
        error "no $what in $base"
    }
    if {[llength $found] > 1} {
        error "[llength $found] folders hold the $what: [join [lsort $found] {, }]"
    }
    return [lindex $found 0]
}

proc trim_sweep::figures {folder names} {
    set path [file join $folder post.log]
    set values [wave::figures $path]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
    }
    return $values
}

# gate skew of every code, in code order, from a sweep run's trim_sweep.txt
proc trim_sweep::skews {folder} {
    variable header
    set path [file join $folder trim_sweep.txt]
    set data [wave::read $path]
    if {[dict keys $data] ne $header} {
        error "$path does not have the columns '$header'"
    }
    set codes [dict get $data code]
    set expected $trim::lowest
    foreach code $codes {
        if {$code != $expected} {
            break
        }
        incr expected
    }
    if {[llength $codes] != $trim::highest - $trim::lowest + 1 || $expected != $trim::highest + 1} {
        error "$path does not hold the codes $trim::lowest to $trim::highest once each, in order"
    }
    return [dict get $data gate_skew_deg]
}

# one dict a case: its figures from the sweep and the reach records
proc trim_sweep::case {sweep reach corner drive} {
    set wanted [dict create lo_emf $drive]
    set skews [skews [pick $sweep trim_sweep $corner $wanted]]
    set names {}
    foreach side {lowest centre highest} {
        lappend names gain_i_${side}_db iq_phase_${side}_deg
    }
    set values [figures [pick $reach trim_reach $corner $wanted] [list {*}$names reach_deg]]

    set skew_lowest [lindex $skews 0]
    set skew_centre [lindex $skews [expr {$trim::centre - $trim::lowest}]]
    set skew_highest [lindex $skews end]
    set skew_move [iq::wrap [expr {$skew_highest - $skew_lowest}]]
    if {$skew_move == 0.0} {
        error "$corner at lo_emf $drive: the gate skew does not move from the lowest code to the highest"
    }
    set phase_move [iq::wrap [expr {[dict get $values iq_phase_highest_deg] - [dict get $values iq_phase_lowest_deg]}]]
    set ratio [expr {$phase_move / $skew_move}]
    set steps [trim::steps $skews]
    return [dict create corner $corner drive $drive values $values skews $skews ratio $ratio steps $steps \
        skew_lowest $skew_lowest skew_centre $skew_centre skew_highest $skew_highest \
        baseband_step [expr {abs($ratio) * [dict get $steps largest]}]]
}

proc trim_sweep::meets {case} {
    variable min_reach_deg
    variable max_step_deg
    return [expr {[dict get $case values reach_deg] >= $min_reach_deg
        && [dict get $case baseband_step] <= $max_step_deg
        && [llength [dict get $case steps against]] == 0}]
}

# trim code -> ip1db_dbm at the lowest, centre and highest codes
proc trim_sweep::compression {set} {
    variable compression_corner
    set result [dict create]
    foreach code [list $trim::lowest $trim::centre $trim::highest] {
        set folder [pick $set compression $compression_corner [dict create trim_code $code]]
        dict set result $code [dict get [figures $folder ip1db_dbm] ip1db_dbm]
    }
    return $result
}

# {text met}: the table, the compression and the skew at every code, and whether
# every case meets the targets
proc trim_sweep::report {sweep reach compression {corners {}} {drives {}}} {
    variable max_step_deg
    variable min_reach_deg
    variable compression_corner
    if {$corners eq ""} {
        set corners $trim_sweep::corners
    }
    if {$drives eq ""} {
        set drives $trim_sweep::drives
    }
    set cases {}
    foreach drive $drives {
        foreach corner $corners {
            lappend cases [case $sweep $reach $corner $drive]
        }
    }
    set ip1db [trim_sweep::compression $compression]

    set codes [list $trim::lowest $trim::centre $trim::highest]
    set format "%-8s %6s %8s %8s %8s %9s %9s %9s %8s %8s %8s %6s %8s %6s %7s %6s %8s %7s"
    set lines [list [format $format corner lo_emf \
        {*}[lmap code $codes {string cat phase_ $code}] {*}[lmap code $codes {string cat gain_i_ $code}] \
        {*}[lmap code $codes {string cat skew_ $code}] ratio bb_step least largest reach one_sign targets]]
    set met 0
    foreach case $cases {
        set values [dict get $case values]
        set steps [dict get $case steps]
        set verdict misses
        if {[meets $case]} {
            set verdict meets
            incr met
        }
        lappend lines [format $format [dict get $case corner] [format %.3f [dict get $case drive]] \
            {*}[lmap side {lowest centre highest} {format %.2f [dict get $values iq_phase_${side}_deg]}] \
            {*}[lmap side {lowest centre highest} {format %.2f [dict get $values gain_i_${side}_db]}] \
            {*}[lmap side {lowest centre highest} {format %.2f [dict get $case skew_$side]}] \
            [format %.3f [dict get $case ratio]] [format %.3f [dict get $case baseband_step]] \
            [format %.3f [dict get $steps least]] [format %.3f [dict get $steps largest]] \
            [format %.2f [dict get $values reach_deg]] \
            [expr {[llength [dict get $steps against]] == 0 ? "yes" : "no"}] $verdict]
    }
    lappend lines "" [format "%d of %d cases meet the targets: a reach of %g deg either side, no baseband step over %g deg, every step one way" \
        $met [llength $cases] $min_reach_deg $max_step_deg]
    foreach case $cases {
        set against [dict get $case steps against]
        if {[llength $against] > 0} {
            lappend lines "[dict get $case corner] at lo_emf [dict get $case drive]: steps against the move at codes [join [lmap code $against {
                format "%d to %d" $code [expr {$code + 1}]}] {, }]"
        }
    }

    lappend lines "" "compression at $compression_corner" [format "%-9s %9s" trim_code ip1db_dbm]
    foreach code $codes {
        lappend lines [format "%-9d %9.2f" $code [dict get $ip1db $code]]
    }

    # the skew of every case at every code
    set format "%-4s[string repeat { %15s} [llength $cases]]"
    lappend lines "" "gate skew at every code, deg" \
        [format $format code {*}[lmap case $cases {string cat [dict get $case corner] / [dict get $case drive]}]]
    for {set code $trim::lowest} {$code <= $trim::highest} {incr code} {
        set index [expr {$code - $trim::lowest}]
        lappend lines [format $format $code {*}[lmap case $cases {format %.4f [lindex [dict get $case skews] $index]}]]
    }
    return [list [join $lines \n] [expr {$met == [llength $cases]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh scripts/trim_sweep.tcl \[-corners C,...\] \[-drives E,...\] SWEEP REACH COMPRESSION"
    set corners {}
    set drives {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -corners {set corners [split $value ,]}
            -drives {set drives [split $value ,]}
            default {
                puts stderr $usage
                exit 1
            }
        }
    }
    if {[llength $argv] != 3} {
        puts stderr $usage
        exit 1
    }
    if {[catch {trim_sweep::report {*}$argv $corners $drives} result]} {
        puts stderr "trim_sweep: $result"
        exit 1
    }
    lassign $result text met
    puts $text
    exit [expr {!$met}]
}
