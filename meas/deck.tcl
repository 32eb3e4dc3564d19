namespace eval deck {}

# The text of a deck with its .include lines replaced by the files they name,
# relative to the including file, and without the subcircuits named in drop.
# signoff's netlist already defines those, drawn cells from their extraction.
# Includes of files named in skip are left out, where a model stands in.
proc deck::expand {path drop {skip {}}} {
    set lines {}
    set skipping 0
    foreach line [split [wave::text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$skipping} {
            if {$keyword eq ".ends"} {
                set skipping 0
            }
            continue
        }
        if {$keyword eq ".include" || $keyword eq ".inc"} {
            if {[llength $words] != 2} {
                error "deck: $path has an include without one file: $line"
            }
            set name [string trim [lindex $words 1] {"'}]
            if {[lsearch -exact $skip [file tail $name]] < 0} {
                lappend lines [expand [file join [file dirname $path] $name] $drop $skip]
            }
            continue
        }
        if {$keyword eq ".subckt" && [lsearch -exact $drop [lindex $words 1]] >= 0} {
            set skipping 1
            continue
        }
        lappend lines $line
    }
    if {$skipping} {
        error "deck: $path ends inside a dropped subcircuit"
    }
    return [join $lines \n]
}

# names of the subcircuits that a netlist defines
proc deck::subcircuits {path} {
    set names {}
    foreach line [split [wave::text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Write a deck run by the model bench: the body's title, the corner's header and
# netlist, any prologue, the expanded body with overrides of its parameters and
# any option lines placed just before its control section, where they win over
# the body's own.
proc deck::write {target body header netlist {overrides {}} {skip {}} {prologue {}} {options {}}} {
    set drop {}
    if {$netlist ne ""} {
        set drop [subcircuits $netlist]
    }
    set lines [split [expand $body $drop $skip] \n]
    set control [lsearch -regexp $lines {^\s*\.control\s*$}]
    if {$control < 1} {
        error "deck: $body has no control section"
    }
    set out [list [lindex $lines 0] ".include $header"]
    if {$netlist ne ""} {
        lappend out ".include $netlist"
    }
    lappend out {*}$prologue
    lappend out {*}[lrange $lines 1 [expr {$control - 1}]]
    dict for {name value} $overrides {
        lappend out ".param $name=$value"
    }
    foreach option $options {
        lappend out ".options $option"
    }
    lappend out {*}[lrange $lines $control end]
    set channel [open $target w]
    puts $channel [join $out \n]
    close $channel
    return $target
}
