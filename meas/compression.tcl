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

# Input powers and gains of a stepped record (compression.txt), each step read
# 10 ns after its change over one if period
proc compression::record {data} {
    set time [wave::column $data time]
    set envelope [wave::column $data v(envelope)]
    set emf [lindex [wave::column $data v(emf_v)] 0]
    set step [lindex [wave::column $data v(step_s)] 0]
    set settle [lindex [wave::column $data v(settle_s)] 0]
    set fif [expr {[lindex [wave::column $data v(frf_hz)] 0] - [lindex [wave::column $data v(flo_hz)] 0]}]

    set steps [expr {int(round(([lindex $time end] - $settle) / $step))}]
    set powers {}
    set gains {}
    for {set k 0} {$k < $steps} {incr k} {
        set start [expr {$settle + $k * $step + 10e-9}]
        set stop [expr {$start + 1.0 / $fif}]
        if {$stop > ($settle + ($k + 1) * $step) * 1.000001} {
            error "step $k is shorter than one if period"
        }
        set sum 0.0
        set count 0
        foreach t $time level $envelope {
            if {$t >= $start && $t <= $stop} {
                set sum [expr {$sum + $level}]
                incr count
            }
        }
        set drive [expr {$emf * $sum / $count}]
        lassign [dft::bin $time [wave::column $data vi] $fif $start 1] amplitude
        lappend powers [rf::dbm $drive]
        lappend gains [rf::gain_db $amplitude $drive]
    }
    return [list $powers $gains]
}
