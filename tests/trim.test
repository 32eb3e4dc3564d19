package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave iq gate trim} {
    source [file join $root meas $library.tcl]
}

# a sample whose phase error is linear in the code, Q 0.1 dB above I
proc sample {offset slope code} {
    set error [expr {$offset + $slope * ($code - 32)}]
    return [list $error [iq::image_rejection_db 1.0 0.0 1.0116 [expr {90.0 + $error}]]]
}

proc codes {result} {
    return [dict keys [dict get $result readings]]
}

# reach
test trim-1.1 {reach of a trim that moves 30 deg up and 28 down} -body {
    format %.2f [trim::reach 90.0 62.0 120.0]
} -result 28.00
test trim-1.2 {the same moves the other way round} -body {
    format %.2f [trim::reach 90.0 60.0 118.0]
} -result 28.00
test trim-1.3 {both ends on one side read negative} -body {
    format %.2f [trim::reach 90.0 91.0 92.0]
} -result -1.00
test trim-1.4 {a trim that runs backwards reads negative} -body {
    format %.2f [trim::reach 90.0 120.0 60.0]
} -result -30.00
test trim-1.5 {across the wrap} -body {
    format %.2f [trim::reach 170.0 150.0 -170.0]
} -result 20.00
test trim-1.6 {a missing phase} -body {
    trim::reach 90.0 {} 120.0
} -returnCodes error -result {trim: lowest phase is not a finite number: ''}

# prediction
test trim-2.1 {a phase error of -7 deg at 1 deg a code} -body {
    trim::predict 32 -7.0 1.0
} -result 39
test trim-2.2 {the opposite sign} -body {
    trim::predict 32 7.0 1.0
} -result 25
test trim-2.3 {a negative slope turns the step} -body {
    trim::predict 32 -7.0 -1.0
} -result 25
test trim-2.4 {clamped at both ends} -body {
    list [trim::predict 32 -50.0 1.0] [trim::predict 32 50.0 1.0]
} -result {63 0}
test trim-2.5 {a zero slope} -body {
    trim::predict 32 1.0 0
} -returnCodes error -result {trim: a slope of zero predicts no code}
test trim-2.6 {a garbled error} -body {
    trim::predict 32 abc 1.0
} -returnCodes error -result {trim: error is not a finite number: 'abc'}

# search
test trim-3.1 {a predicted code within half a step ends the search} -body {
    set result [trim::search {sample -7.3 1.0} 0.985]
    list [codes $result] [dict get $result code] [format %.2f [dict get $result residual_deg]]
} -result {{32 39} 39 -0.30}
test trim-3.2 {a slope 20 % off takes the step that the two readings predict} -body {
    set result [trim::search {sample 10.0 0.8} 1.0]
    list [codes $result] [dict get $result code] [format %.2f [dict get $result residual_deg]]
} -result {{32 22 20} 20 0.40}
test trim-3.3 {a residual that the measured slope does not move turns back to a code already read} -body {
    set result [trim::search {sample 1.4 2.0} 1.0]
    list [codes $result] [dict get $result code] [format %.2f [dict get $result residual_deg]]
} -result {{32 31} 31 -0.60}
test trim-3.4 {a centre reading better than the later one is kept} -body {
    set result [trim::search {sample 0.6 2.5} 1.0]
    list [codes $result] [dict get $result code] [format %.2f [dict get $result residual_deg]]
} -result {{32 31} 32 0.60}
test trim-3.5 {a centred sample is read once} -body {
    set result [trim::search {sample 0.3 1.0} 1.0]
    list [codes $result] [dict get $result code] [expr {[dict get $result untrimmed_db] == [dict get $result trimmed_db]}]
} -result {32 32 1}
test trim-3.6 {the trimmed figure beats the untrimmed one} -body {
    set result [trim::search {sample -12.0 0.9} 1.0]
    expr {[dict get $result trimmed_db] > 40.0 && [dict get $result untrimmed_db] < 20.0}
} -result 1
test trim-3.7 {a garbled reading} -body {
    trim::search {apply {{code} {return {nan 30}}}} 1.0
} -returnCodes error -result {trim: the reading at code 32 is not a number: 'nan'}
test trim-3.8 {a reading without its image rejection} -body {
    trim::search {apply {{code} {return 1.0}}} 1.0
} -returnCodes error -result {trim: the reading at code 32 is not a phase error and an image rejection: '1.0'}

# Quad gates of a 200 ps lo, 20 ps linear edges from 0 to 1.2 V, sampled every
# 4 ps. Gate k sits at 90 k deg, late by its entry of late in ps, with a top of 70
# ps widened by its entry of extra about the same centre; from each time of moves
# on, the q gates are later by its step in ps.
proc quad {stop late {extra {0 0 0 0}} {moves {}}} {
    set period 200e-12
    set edge 20e-12
    set times {}
    lassign {} column0 column1 column2 column3
    for {set n 0} {$n * 4e-12 <= $stop} {incr n} {
        set t [expr {$n * 4e-12}]
        set shift 0.0
        foreach {from step} $moves {
            if {$t >= $from} {
                set shift [expr {$shift + $step}]
            }
        }
        lappend times $t
        set row {}
        foreach k {0 1 2 3} gate_late $late widening $extra {
            set delay [expr {$k * $period / 4.0 + ($gate_late - 0.5 * $widening + ($k % 2) * $shift) * 1e-12}]
            set top [expr {(70.0 + $widening) * 1e-12}]
            set local [expr {fmod($t - $delay + 10 * $period, $period)}]
            if {$local < $edge} {
                set x [expr {1.2 * $local / $edge}]
            } elseif {$local < $edge + $top} {
                set x 1.2
            } elseif {$local < 2 * $edge + $top} {
                set x [expr {1.2 * (2 * $edge + $top - $local) / $edge}]
            } else {
                set x 0.0
            }
            lappend column$k $x
        }
    }
    return [list $times [list $column0 $column1 $column2 $column3]]
}

proc gates {late {extra {0 0 0 0}} {start 0.3e-9} {stop 1.1e-9}} {
    lassign [quad 1.2e-9 $late $extra] times values
    return [lmap value [trim::gates $times $values 0.6 200e-12 $start $stop] {format %.3f $value}]
}

# gates
test trim-4.1 {q gates 2 and 4 ps late make a 3 ps late q pair, 5.4 deg} -body {
    gates {0 2 0 4}
} -result {5.400 0.450 0.450}
test trim-4.2 {the same lateness on the i gates reads negative} -body {
    gates {2 0 4 0}
} -result {-5.400 0.450 0.450}
test trim-4.3 {unequal duties, the least and the largest, leave the skew} -body {
    gates {0 2 0 4} {0 10 -20 0}
} -result {5.400 0.350 0.500}
test trim-4.4 {the same duties on other gates} -body {
    gates {0 2 0 4} {-20 0 0 10}
} -result {5.400 0.350 0.500}
test trim-4.5 {a window past the record} -body {
    gates {0 0 0 0} {0 0 0 0} 0.6e-9 1.4e-9
} -returnCodes error -result {trim: window 0.6e-9 to 1.4e-9 does not lie inside the record}
test trim-4.6 {three gates} -body {
    lassign [quad 1.2e-9 {0 0 0 0}] times values
    trim::gates $times [lrange $values 0 2] 0.6 200e-12 0.3e-9 1.1e-9
} -returnCodes error -result {trim: need the four quad gates, not 3}
test trim-4.7 {a gate that never crosses the level} -body {
    lassign [quad 1.2e-9 {0 0 0 0}] times values
    trim::gates $times [lreplace $values 2 2 [lrepeat [llength $times] 0.3]] 0.6 200e-12 0.3e-9 1.1e-9
} -returnCodes error -match glob -result {*fewer than two whole pulses*}

# A sweep record of 1 ns a code, the q gates 1 ps later at each code, so 1.8 deg
# a code. Each code takes its timing 0.4 ns after it starts, so a window read
# early gives the code before.
proc record {{last 63} {hold 1e-9}} {
    set moves {}
    for {set code 1} {$code <= $last} {incr code} {
        lappend moves [expr {$code * 1e-9 + 0.4e-9}] 1.0
    }
    set stop [expr {$last * 1e-9 + $hold}]
    lassign [quad $stop {0 -32 0 -32} {0 0 0 0} $moves] times values
    set codes [lmap t $times {expr {min($last, int(floor($t / 1e-9 + 1e-9)))}}]
    return [list $times $codes $values]
}

proc sweep {times codes values} {
    return [trim::sweep $times $codes $values 0.6 200e-12 3]
}

test trim-5.1 {every code in order, and the skew at the lowest, centre and highest codes} -body {
    set rows [sweep {*}[record]]
    list [llength $rows] [lsort -unique [lmap row $rows {expr {[lindex $row 0] - [lsearch -exact $rows $row]}}]] \
        {*}[lmap code {0 32 63} {format %.3f [lindex $rows $code 1]}]
} -result {64 0 -57.600 0.000 55.800}
test trim-5.2 {the segments of a record} -body {
    lassign [record] times codes
    set segments [trim::segments $times $codes]
    list [dict size $segments] [lmap code {0 1 63} {lmap t [dict get $segments $code] {format %.3f [expr {$t * 1e9}]}}]
} -result {64 {{0.000 0.996} {1.000 1.996} {63.000 64.000}}}
test trim-5.3 {a record that ends at code 62} -body {
    sweep {*}[record 62]
} -returnCodes error -result {trim: the record never holds code 63}
test trim-5.4 {a record that holds code 63 for less than three periods} -body {
    sweep {*}[record 63 0.5e-9]
} -returnCodes error -result {trim: code 63 is held for 0.500 ns, less than its window of 0.600 ns}
test trim-5.5 {a code that returns} -body {
    trim::segments {0 1 2 3 4} {0 1 2 1 3}
} -returnCodes error -result {trim: code 1 returns at 3 s}
test trim-5.6 {a code between two codes and one past the highest} -body {
    list [catch {trim::segments {0 1 2} {0 0.5 1}} message] $message \
        [catch {trim::segments {0 1 2} {0 1 64}} message] $message
} -result {1 {trim: code '0.5' at 1 s is not a whole number} 1 {trim: code 64 at 2 s is outside 0 to 63}}
test trim-5.7 {a garbled window} -body {
    lassign [record] times codes values
    trim::sweep $times $codes $values 0.6 200e-12 abc
} -returnCodes error -result {trim: periods is not a finite number: 'abc'}
test trim-5.8 {a window of one period} -body {
    lassign [record] times codes values
    trim::sweep $times $codes $values 0.6 200e-12 1
} -returnCodes error -result {trim: a period of 200e-12 s and 1 periods make no window}

proc steps {skews} {
    set steps [trim::steps $skews]
    dict for {name value} $steps {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            dict set steps $name [format %.2f $value]
        }
    }
    return $steps
}

# steps
test trim-6.1 {steps up, the largest first and the least last} -body {
    steps {0.0 2.0 3.0 4.0 4.5}
} -result {direction 1 largest 2.00 largest_code 0 least 0.50 least_code 3 against {}}
test trim-6.2 {the largest last and the least first} -body {
    steps {0.0 0.5 1.5 2.5 4.5}
} -result {direction 1 largest 2.00 largest_code 3 least 0.50 least_code 0 against {}}
test trim-6.3 {steps down read along the move} -body {
    steps {4.5 4.0 3.0 2.0 0.0}
} -result {direction -1 largest 2.00 largest_code 3 least 0.50 least_code 0 against {}}
test trim-6.4 {a step against the move} -body {
    steps {0.0 1.0 0.8 2.0 3.0}
} -result {direction 1 largest 1.20 largest_code 2 least -0.20 least_code 1 against 1}
test trim-6.5 {a large step against the move is the largest} -body {
    steps {0.0 1.0 2.0 -1.0 4.0 5.0}
} -result {direction 1 largest 5.00 largest_code 3 least -3.00 least_code 2 against 2}
test trim-6.6 {a code that does not move counts against} -body {
    steps {0.0 1.0 1.0 2.0}
} -result {direction 1 largest 1.00 largest_code 0 least 0.00 least_code 1 against 1}
test trim-6.7 {across the wrap} -body {
    steps {178.0 179.5 -179.0 -178.0}
} -result {direction 1 largest 1.50 largest_code 0 least 1.00 least_code 2 against {}}
test trim-6.8 {a skew that ends where it starts} -body {
    trim::steps {0.0 1.0 0.0}
} -returnCodes error -result {trim: the skew ends where it starts, so its steps have no direction}
test trim-6.9 {a garbled skew} -body {
    trim::steps {0.0 1.0 nan 2.0}
} -returnCodes error -result {trim: skew is not a finite number: 'nan'}
test trim-6.10 {one skew} -body {
    trim::steps {0.0}
} -returnCodes error -result {trim: steps need two or more skews}

cleanupTests
