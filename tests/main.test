package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts main.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc text {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc judge {log status {pending main_pending}} {
    return [main::judge frontend [text $log] $status [text $pending]]
}

# sh stands in for signoff sim: it prints a canned log and exits with the status given
proc run {log status pending} {
    set status [catch {exec tclsh [file join $::root scripts main.tcl] -pending [case $pending] \
        sh -c {cat "$0"; exit "$1"} [case $log] $status signoff/frontend.toml 2>@1} output]
    return [list $status $output]
}

test main-1.1 {exit 0 passes} -body {
    judge main_met.log 0
} -result {}
test main-1.2 {exit 0 passes without a pending list} -body {
    main::judge frontend [text main_met.log] 0 ""
} -result {}
test main-1.3 {a miss that is pending passes} -body {
    judge main_pending_miss.log 1
} -result {exit status 1 taken as a pass, every miss is pending: frontend:spec:image_rejection}
test main-1.4 {a miss off the schematic that is pending passes} -body {
    judge main_plain_miss.log 1
} -result {exit status 1 taken as a pass, every miss is pending: frontend:spec:image_rejection}

test main-2.1 {a miss that is not pending fails} -body {
    judge main_other_miss.log 1
} -returnCodes error -result {missed and not pending: frontend:spec:gain_i}
test main-2.2 {two misses, one pending} -body {
    judge main_two_misses.log 1
} -returnCodes error -result {missed and not pending: frontend:spec:gain_i}
test main-2.3 {the same two misses in the other order} -body {
    judge main_two_misses_swapped.log 1
} -returnCodes error -result {missed and not pending: frontend:spec:gain_i}
test main-2.4 {a failed exit with no row line} -body {
    judge main_crash.log 1
} -returnCodes error -result {the command exited with status 1 and printed no row line}
test main-2.5 {a garbled row line} -body {
    judge main_garbled.log 1
} -returnCodes error -result {unparsed row line: row image_rejection missed 26.0556 dB}
test main-2.6 {an empty pending list} -body {
    judge main_pending_miss.log 1 empty.txt
} -returnCodes error -result {the pending list is empty, so no miss can stand: frontend:spec:image_rejection}
test main-2.7 {a key inside a reason is not pending} -body {
    judge main_pending_miss.log 1 main_pending_inside
} -returnCodes error -result {missed and not pending: frontend:spec:image_rejection}
test main-2.8 {a row that lost its runs fails, pending or not} -body {
    judge main_unmeasured.log 1
} -returnCodes error -result {row image_rejection was not measured: row image_rejection, not measured: 1 of 8 runs failed: ngspice stopped}
test main-2.9 {a failed exit with every row met} -body {
    judge main_met.log 1
} -returnCodes error -result {the command exited with status 1, though no row missed}
test main-2.10 {a miss under another configuration's name} -body {
    main::judge other [text main_pending_miss.log] 1 [text main_pending]
} -returnCodes error -result {missed and not pending: other:spec:image_rejection}

test main-3.1 {the configuration from the command} -body {
    main::configuration {signoff sim signoff/frontend.toml conversion --corner tt}
} -result frontend
test main-3.2 {a command without a configuration} -body {
    main::configuration {signoff sim conversion}
} -returnCodes error -result {the command names no configuration (*.toml): signoff sim conversion}

test main-4.1 {the script prints the log and passes a pending miss} -body {
    lassign [run main_pending_miss.log 1 main_pending] status output
    list $status [expr {[string first [text main_pending_miss.log] $output] == 0}] [lindex [split $output \n] end]
} -result {0 1 {main: exit status 1 taken as a pass, every miss is pending: frontend:spec:image_rejection}}
test main-4.2 {the script fails a miss that is not pending} -body {
    run main_other_miss.log 1 main_pending
} -match glob -result {1 *main: missed and not pending: frontend:spec:gain_i*}
test main-4.3 {the script fails without its pending file} -body {
    run main_pending_miss.log 1 main_none
} -match glob -result {1 *main: cannot read */main_none, so no miss can stand*}
test main-4.4 {the script passes exit 0 without its pending file} -body {
    lassign [run main_met.log 0 main_none] status output
    list $status [expr {$output eq [string trimright [text main_met.log]]}]
} -result {0 1}
test main-4.5 {a command that cannot start} -body {
    set status [catch {exec tclsh [file join $root scripts main.tcl] no_such_command signoff/frontend.toml 2>@1} output]
    list $status $output
} -match glob -result {1 {main: couldn't execute "no_such_command"*}}

cleanupTests
