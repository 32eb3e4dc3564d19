package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
source [file join $root meas deck.tcl]
source [file join $root meas stress.tcl]
set cases [file join $root tests cases]

proc peak {record device} {
    set data [wave::read [file join $::cases $record]]
    lassign [stress::peak $data [lrange $device 2 5]] volts pair
    return [list [format %.3f $volts] $pair]
}

test stress-1.1 {transistors of the named cells with ngspice's node names} -body {
    stress::devices [file join $cases stress_netlist.sp] {top inner}
} -result {{xtop.xn top b a 0 0} {xtop.xi.xm inner b a xtop.xi.mid 0}}

test stress-1.2 {only the named cells} -body {
    stress::devices [file join $cases stress_netlist.sp] {inner}
} -result {{xtop.xi.xm inner b a xtop.xi.mid 0}}

test stress-1.3 {no transistor in the named cells fails} -body {
    stress::devices [file join $cases stress_netlist.sp] {lo_driver}
} -returnCodes error -match glob -result {*no transistor inside lo_driver*}

test stress-1.4 {a subcircuit inside another fails} -body {
    stress::devices [file join $cases stress_nested.sp] {inner}
} -returnCodes error -match glob -result {*nests subcircuit inner in outer*}

test stress-1.5 {a netlist that ends inside a subcircuit fails} -body {
    stress::devices [file join $cases stress_unclosed.sp] {top}
} -returnCodes error -match glob -result {*ends inside subcircuit top*}

test stress-1.6 {an instance with the wrong number of nodes fails} -body {
    stress::devices [file join $cases stress_ports.sp] {top}
} -returnCodes error -match glob -result {*gives top 2 nodes for 3 ports*}

test stress-1.8 {a subcircuit defined twice keeps its first definition} -body {
    stress::devices [file join $cases stress_twice.sp] {top}
} -result {{xtop.xn top n1 n2 0 0}}

test stress-1.9 {an include keeps the case of its file name, the rest is read in lower case} -body {
    stress::devices [file join $cases stress_upper.sp] {top}
} -result {{xtop.xn top n1 n2 0 0}}

test stress-1.7 {a missing netlist fails} -body {
    stress::devices [file join $cases no_such_netlist.sp] {top}
} -returnCodes error -match glob -result {*cannot read*}

# gate to drain reaches 1.7 V when the gate falls to -0.5 V under a 1.2 V drain
test stress-2.1 {largest terminal pair, gate to drain} -body {
    peak stress_record.txt {xtop.xn top b a 0 0}
} -result {1.700 gd}

test stress-2.2 {largest terminal pair, source to bulk, on another sample} -body {
    peak stress_record.txt {xtop.xi.xm inner b a xtop.xi.mid 0}
} -result {1.900 sb}

test stress-2.3 {the same peaks with the samples in the other order} -body {
    list [peak stress_record_reversed.txt {xtop.xn top b a 0 0}] \
        [peak stress_record_reversed.txt {xtop.xi.xm inner b a xtop.xi.mid 0}]
} -result {{1.700 gd} {1.900 sb}}

test stress-2.4 {a node that the record lacks fails} -body {
    peak stress_record.txt {xtop.xn top b a xtop.missing 0}
} -returnCodes error -match glob -result {*no node xtop.missing*}

test stress-2.5 {a garbled record fails} -body {
    peak garbled.txt {xtop.xn top b a 0 0}
} -returnCodes error -match glob -result {*non-numeric*}

# The post's run folder: the netlist of tests/cases/stress_run and one record a
# code, each row {vdd trim0 lo trimb pa pb drive gate}.
proc write_run {folder records} {
    foreach name {run.sp cells.spice} {
        file copy -force [file join $::cases stress_run $name] $folder
    }
    foreach code {32 0 63} {
        file delete [file join $folder stress_$code.txt]
    }
    dict for {code rows} $records {
        set channel [open [file join $folder stress_$code.txt] w]
        puts $channel "time vdd trim0 lo xfe.trimb xfe.xtrim.pa xfe.xtrim.pb xfe.drive xfe.gate"
        set t 0
        foreach row $rows {
            puts $channel [join [list [expr {$t * 1e-12}] {*}$row]]
            incr t
        }
        close $channel
    }
}

source [file join $root tests post.tcl]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return none
    }
    return [format %.2f $value]
}

set quiet {1.2 1.2 0.0 0.0 0.3 0.3 0.6 0.6}
set folder [makeDirectory stress_run]

# code 32 lifts the bank's plate to 1.9 V over its grounded bulk, code 0 pulls
# the chain's drive to -0.5 V under a 1.2 V gate
test stress-3.1 {post: each group's highest and the worst of all} -body {
    write_run $folder [dict create \
        32 [list $quiet {1.2 1.2 0.0 0.0 1.9 0.3 0.6 0.6}] \
        0 [list {1.2 1.2 1.2 0.0 0.3 0.3 -0.5 0.6} $quiet] \
        63 [list $quiet $quiet]]
    lassign [run_post stress.tcl $folder 32 0 63] status output
    list $status [figure $output stress_trim_v] [figure $output stress_chain_v] [figure $output stress_v] \
        [regexp {highest: 1.900 V, db of xfe.xtrim.xm at code 32, 4 transistors read} $output]
} -result {0 1.90 1.70 1.90 1}

test stress-3.2 {post: the worst in the chain at another code} -body {
    write_run $folder [dict create \
        32 [list $quiet $quiet] \
        0 [list {1.2 1.2 1.4 0.0 0.3 0.3 -0.5 0.6} $quiet] \
        63 [list $quiet {1.2 1.2 0.0 0.0 1.7 0.3 0.6 0.6}]]
    lassign [run_post stress.tcl $folder 32 0 63] status output
    list $status [figure $output stress_trim_v] [figure $output stress_chain_v] [figure $output stress_v] \
        [regexp {highest: 1.900 V, gd of xfe.xamp.xn at code 0} $output]
} -result {0 1.70 1.90 1.90 1}

test stress-3.3 {post: a missing code's record fails} -body {
    write_run $folder [dict create 32 [list $quiet $quiet] 0 [list $quiet $quiet]]
    lassign [run_post stress.tcl $folder 32 0 63] status output
    list $status [regexp {cannot read .*stress_63.txt} $output]
} -result {1 1}

test stress-3.4 {post: a record without a terminal's node fails} -body {
    write_run $folder [dict create 32 [list $quiet $quiet] 0 [list $quiet $quiet] 63 [list $quiet $quiet]]
    set path [file join $folder stress_0.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {xfe.gate xfe.other} $text]
    close $channel
    lassign [run_post stress.tcl $folder 32 0 63] status output
    list $status [regexp {no node xfe.gate} $output]
} -result {1 1}

# the sleep deck writes code 0 alone
test stress-3.5 {post: the codes named on its command line, and no other} -body {
    write_run $folder [dict create 0 [list $quiet {1.2 1.2 0.0 0.0 0.3 0.3 1.6 -0.2}]]
    lassign [run_post stress.tcl $folder 0] status output
    list $status [figure $output stress_trim_v] [figure $output stress_chain_v] [figure $output stress_v] \
        [regexp {highest: 1.800 V, gd of xfe.xdriver.xp at code 0} $output]
} -result {0 1.20 1.80 1.80 1}

test stress-3.6 {post: no code named fails} -body {
    write_run $folder [dict create 0 [list $quiet $quiet]]
    lassign [run_post stress.tcl $folder] status output
    list $status [regexp {name the trim codes} $output]
} -result {1 1}

cleanupTests
