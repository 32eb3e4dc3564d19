package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root meas wave.tcl]
set folder [makeDirectory crossings_run]

proc case {name} {
    return [file join $::cases $name]
}

# the generator reads configurations relative to the project root, as make runs it
proc generate {doc arguments} {
    set draft [file join $::folder [file tail $doc]]
    file copy -force $doc $draft
    set here [pwd]
    cd $::root
    set status [catch {exec tclsh scripts/crossings.tcl -doc $draft -benches {op match} {*}$arguments} output]
    cd $here
    return [list $status $output [wave::text $draft]]
}

test crossings-1.1 {a two-corner log gives the known tables} -body {
    lassign [generate [case crossings_doc.rst] [list [case crossings_two.log] [case crossings_two.toml]]] \
        status output text
    list $status $output [expr {$text eq [wave::text [case crossings_two.rst]]}]
} -result {0 {} 1}

test crossings-1.2 {a second log adds its corners after the first} -body {
    lassign [generate [case crossings_doc.rst] [list [case crossings_two.log] [case crossings_two.toml] \
        [case crossings_one.log] [case crossings_include.toml]]] status output text
    regexp {Input match.*?\* - Figure\n     - (\S+)\n     - (\S+)\n     - (\S+)\n   \* - ``s11_db``\n     - (\S+)\n     - (\S+)\n     - (\S+)\n} \
        $text -> first second third cold hot typical
    list $status $first $second $third $cold $hot $typical
} -result {0 cold hot typical -13.146 -13.62 -12.953}

test crossings-1.3 {the generator leaves its own output unchanged} -body {
    lassign [generate [case crossings_two.rst] [list [case crossings_two.log] [case crossings_two.toml]]] \
        status output text
    list $status [expr {$text eq [wave::text [case crossings_two.rst]]}]
} -result {0 1}

test crossings-2.1 {a garbled line fails and names its line} -body {
    lassign [generate [case crossings_doc.rst] [list [case crossings_garbled.log] [case crossings_two.toml]]] \
        status output text
    list $status $output [expr {$text eq [wave::text [case crossings_doc.rst]]}]
} -match glob -result {1 {*crossings_garbled.log line 1 is garbled at "vcm_v"*} 1}

test crossings-2.2 {a missing log fails} -body {
    lassign [generate [case crossings_doc.rst] [list [case no_such.log] [case crossings_two.toml]]] status output
    list $status $output
} -match glob -result {1 {crossings: cannot read *no_such.log}}

test crossings-2.3 {a bench that printed no figures at a corner fails} -body {
    lassign [generate [case crossings_doc.rst] [list [case crossings_failed.log] [case crossings_two.toml]]] \
        status output
    list $status $output
} -match glob -result {1 {*match printed no figures at cold: the measure s11 found nothing*}}

test crossings-2.4 {a missing line fails} -body {
    lassign [generate [case crossings_doc.rst] [list [case crossings_short.log] [case crossings_two.toml]]] \
        status output
    list $status $output
} -match glob -result {1 {*crossings_short.log has no match line at cold}}

test crossings-2.5 {a second line at the same corner fails, whichever value it holds} -body {
    lassign [generate [case crossings_doc.rst] [list [case crossings_twice.log] [case crossings_two.toml]]] \
        status output
    list $status $output
} -match glob -result {1 {*line 5: match printed a second line at cold}}

test crossings-2.6 {a corner that the configuration does not list fails} -body {
    lassign [generate [case crossings_doc.rst] [list [case crossings_one.log] [case crossings_two.toml]]] \
        status output
    list $status $output
} -match glob -result {1 {*op ran at typical, which *crossings_two.toml does not list}}

test crossings-2.7 {a document without the markers fails and is kept} -body {
    lassign [generate [case crossings_unmarked.rst] [list [case crossings_two.log] [case crossings_two.toml]]] \
        status output text
    list $status [expr {$text eq [wave::text [case crossings_unmarked.rst]]}] $output
} -match glob -result {1 1 {*needs the line*}}

cleanupTests
