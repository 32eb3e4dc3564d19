namespace eval compression {}

# input power where the gain first falls 1 dB below its first point
proc compression::p1db {powers gains {drop 1.0}} {
    set count [llength $powers]
    if {$count != [llength $gains]} {
        error "compression: [llength $gains] gains for $count powers"
    }
    if {$count < 3} {
        error "compression: need at least 3 points, have $count"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $powers $i] <= [lindex $powers [expr {$i - 1}]]} {
            error "compression: powers must rise"
        }
    }

    set target [expr {[lindex $gains 0] - $drop}]
    for {set i 1} {$i < $count} {incr i} {
        set gain [lindex $gains $i]
        if {$gain <= $target} {
            set p0 [lindex $powers [expr {$i - 1}]]
            set g0 [lindex $gains [expr {$i - 1}]]
            set p1 [lindex $powers $i]
            return [expr {$p0 + ($target - $g0) * ($p1 - $p0) / ($gain - $g0)}]
        }
    }
    error "compression: gain never falls $drop dB below [lindex $gains 0] dB"
}
