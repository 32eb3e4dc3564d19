package require fileutil

namespace eval main {}

# the configuration's name, from the first word of the command that ends in .toml
proc main::configuration {command} {
    foreach word $command {
        if {[string match *.toml $word]} {
            return [file rootname [file tail $word]]
        }
    }
    error "the command names no configuration (*.toml): $command"
}

# Only stdout is read, line by line; stderr goes straight through, so that a
# message there neither waits for stdout nor fails the close.
proc main::run {command} {
    set channel [open |[list {*}$command 2>@stderr] r]
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        append output $line \n
    }

    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
            }
            CHILDKILLED {
                error "[lindex $command 0] was killed by [lindex $code 2]"
            }
            default {
                error $message
            }
        }
    }
    return [list $output $status]
}

# first words of the lines of the pending list
proc main::pending_keys {pending} {
    set keys {}
    foreach line [split $pending \n] {
        if {[regexp {^\s*(\S+)} $line -> key]} {
            lappend keys $key
        }
    }
    return $keys
}

# Empty when the command exited 0, a line naming the pending misses when it
# failed by those alone; any other outcome is an error that says why.
proc main::judge {config output status pending} {
    if {$status == 0} {
        return ""
    }

    set rows 0
    set missed {}
    foreach line [split $output \n] {
        if {![regexp {^row(\s|,|$)} $line]} {
            continue
        }
        if {![regexp {^row (\w[\w.+-]*), (met|missed|measured|not measured)( on the schematic)?:(\s|$)} $line -> name result]} {
            error "unparsed row line: $line"
        }
        incr rows

        # a row without values lost its runs, which no pending miss covers
        if {$result eq "not measured"} {
            error "row $name was not measured: $line"
        }
        if {$result eq "missed" && "$config:spec:$name" ni $missed} {
            lappend missed $config:spec:$name
        }
    }

    if {$rows == 0} {
        error "the command exited with status $status and printed no row line"
    }
    if {[llength $missed] == 0} {
        error "the command exited with status $status, though no row missed"
    }
    set keys [pending_keys $pending]
    if {[llength $keys] == 0} {
        error "the pending list is empty, so no miss can stand: [join $missed {, }]"
    }
    set open {}
    foreach key $missed {
        if {$key ni $keys} {
            lappend open $key
        }
    }
    if {[llength $open] > 0} {
        error "missed and not pending: [join $open {, }]"
    }
    return "exit status $status taken as a pass, every miss is pending: [join $missed {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set pending_file signoff/pending
    if {[lindex $argv 0] eq "-pending"} {
        set pending_file [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/main.tcl ?-pending FILE? COMMAND ?ARGUMENT ...?"
        exit 1
    }

    if {[catch {
        set config [main::configuration $argv]
        lassign [main::run $argv] output status
        set pending ""
        if {$status != 0} {
            if {![file readable $pending_file]} {
                error "cannot read $pending_file, so no miss can stand"
            }
            set pending [fileutil::cat $pending_file]
        }
        set verdict [main::judge $config $output $status $pending]
    } message]} {
        puts stderr "main: $message"
        exit 1
    }
    if {$verdict ne ""} {
        puts "main: $verdict"
    }
}
