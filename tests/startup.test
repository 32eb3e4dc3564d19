package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas startup.tcl]

proc near {got want tolerance} {
    foreach g $got w $want {
        if {abs($g - $w) > $tolerance} {
            return "$got against $want"
        }
    }
    return ok
}

# 1 ns square wave, 1.2 V for the first 40 %, 100 samples a period, 3 periods
set times {}
set values {}
for {set i 0} {$i <= 300} {incr i} {
    lappend times [expr {$i * 10e-12}]
    lappend values [expr {($i % 100) < 40 ? 1.2 : 0.0}]
}

test startup-1.1 {three whole windows} -body {
    llength [startup::windows $times $values 1e-9 0.6]
} -result 3
test startup-1.2 {levels, mean and duty} -body {
    set last [lindex [startup::windows $times $values 1e-9 0.6] end]
    near [dict values $last] {3e-9 0.0 1.2 0.48 0.4} 1e-9
} -result ok
test startup-1.3 {late start drops a window} -body {
    set windows [startup::windows $times $values 1e-9 0.6 0.5e-9]
    list [llength $windows] [format %.2f [dict get [lindex $windows 0] duty]]
} -result {2 0.40}
test startup-1.4 {record shorter than a period} -body {
    startup::windows [lrange $times 0 50] [lrange $values 0 50] 1e-9 0.6
} -returnCodes error -match glob -result {*shorter than one period*}

# sine about 0.091 over a zero threshold, 38 samples a period as in the start-up
# record: duty 0.5 + asin(0.091) / pi = 0.529, where counting samples reads 20/38
# or 21/38 by the phase of the samples
proc sine_duty {phase} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 114} {incr i} {
        lappend times [expr {$i * 5e-12}]
        lappend values [expr {0.091 + sin(2 * $pi * ($i / 38.0 + $phase))}]
    }
    return [format %.3f [dict get [lindex [startup::windows $times $values 190e-12 0.0] 1] duty]]
}
test startup-1.5 {duty between samples} -body {
    list [sine_duty 0.0] [sine_duty 0.013] [sine_duty 0.5]
} -result {0.529 0.529 0.529}
test startup-1.6 {an inverted sine reads the other part} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 114} {incr i} {
        lappend times [expr {$i * 5e-12}]
        lappend values [expr {-0.091 + sin(2 * $pi * $i / 38.0)}]
    }
    format %.3f [dict get [lindex [startup::windows $times $values 190e-12 0.0] 1] duty]
} -result 0.471

test startup-2.1 {settles after the last false window} -body {
    startup::settled {1 2 3 4 5} {0 1 0 1 1}
} -result 3
test startup-2.2 {settled from the start} -body {
    startup::settled {1 2 3} {1 1 1} 0.0
} -result 0.0
test startup-2.3 {last window false} -body {
    startup::settled {1 2 3} {1 1 0}
} -returnCodes error -match glob -result {*last window*}
test startup-2.4 {unequal lists} -body {
    startup::settled {1 2 3} {1 1}
} -returnCodes error -match glob -result {*one flag*}

cleanupTests
