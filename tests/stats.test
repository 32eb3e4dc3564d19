package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wave.tcl]
source [file join $root meas iq.tcl]
source [file join $root meas stats.tcl]

proc digits {count values} {
    return [lmap value $values {format %.${count}f $value}]
}

# textbook set: mean 5, population sigma 2, sample sigma 2.138
test stats-1.1 {mean and sample sigma} -body {
    digits 3 [list [stats::mean {2 4 4 4 5 5 7 9}] [stats::sigma {2 4 4 4 5 5 7 9}]]
} -result {5.000 2.138}
test stats-1.2 {the same set in another order} -body {
    digits 3 [list [stats::mean {9 7 5 5 4 4 4 2}] [stats::sigma {9 7 5 5 4 4 4 2}]]
} -result {5.000 2.138}
test stats-1.3 {rms about zero of the deviations is the population sigma} -body {
    digits 3 [stats::rms {-3 -1 -1 -1 0 0 2 4}]
} -result 2.000
test stats-1.4 {rms about zero, not about the mean} -body {
    digits 3 [stats::rms {3 4 5}]
} -result 4.082
test stats-1.5 {summary of a known set} -body {
    set summary [stats::summary {-0.7 -0.1 0.7 1.7}]
    list [dict get $summary count] {*}[digits 3 [dict values [dict remove $summary count]]]
} -result {4 0.400 1.039 0.985 2.336}

# broken series
test stats-2.1 {a garbled sample} -body {
    stats::sigma {1.0 2.0 abc 4.0}
} -returnCodes error -result {stats: sample 3 is not a finite number: 'abc'}
test stats-2.2 {a missing sample} -body {
    stats::rms {1.0 {} 3.0}
} -returnCodes error -result {stats: sample 2 is not a finite number: ''}
test stats-2.3 {a nan sample} -body {
    stats::mean {1.0 nan 3.0}
} -returnCodes error -result {stats: sample 2 is not a finite number: 'nan'}
test stats-2.4 {two samples} -body {
    stats::summary {1.0 2.0}
} -returnCodes error -result {stats: 2 samples, a statistic needs 3 or more}
test stats-2.5 {two angles} -body {
    stats::circular_sigma {10 20}
} -returnCodes error -result {stats: 2 samples, a statistic needs 3 or more}

# textbook chi-square quantiles, the lower ones by the series and the upper by the fraction
test stats-3.1 {5 % quantile with 1 degree of freedom} -body {
    digits 5 [stats::chi2_quantile 0.05 1]
} -result 0.00393
test stats-3.2 {5 % quantiles with 10, 32 and 64} -body {
    digits 3 [lmap dof {10 32 64} {stats::chi2_quantile 0.05 $dof}]
} -result {3.940 20.072 46.595}
test stats-3.3 {95 % quantiles with 1 and 10} -body {
    digits 3 [lmap dof {1 10} {stats::chi2_quantile 0.95 $dof}]
} -result {3.841 18.307}
test stats-3.6 {a probability out of range} -body {
    stats::chi2_quantile 1.5 4
} -returnCodes error -result {stats: a quantile needs 0 < p < 1: '1.5'}
test stats-3.7 {no degrees of freedom} -body {
    stats::chi2_quantile 0.05 0
} -returnCodes error -result {stats: degrees of freedom must be a positive whole number: '0'}

test stats-4.1 {95 % bound of the rms from 32 and 64 samples} -body {
    digits 3 [list [stats::rms_bound 0.95 32] [stats::rms_bound 1.02 64]]
} -result {1.200 1.195}
test stats-4.2 {the bound shrinks as the samples grow} -body {
    digits 3 [lmap count {4 8 16} {stats::rms_bound 1.0 $count}]
} -result {2.372 1.711 1.418}

# angles
test stats-5.1 {circular mean across 0} -body {
    digits 3 [list [stats::circular_mean {350 10 0}] [stats::circular_mean {355 357 356}]]
} -result {0.000 356.000}
test stats-5.2 {a series across 0 and the same shifted by 180} -body {
    digits 3 [list [stats::circular_sigma {359 1 3 357}] [stats::circular_sigma {179 181 183 177}]]
} -result {2.582 2.582}
test stats-5.3 {the same series in another order} -body {
    digits 3 [stats::circular_sigma {357 3 1 359}]
} -result 2.582
test stats-5.4 {angles with no mean} -body {
    stats::circular_mean {0 120 240}
} -returnCodes error -result {stats: angles spread evenly round the circle have no mean}

# ideal edges with chain 0 rising at offset, chain k at offset + k; offsets in
# halves keep the sums exact, so that no figure prints as -0.000
proc ideal {offset {changes {}}} {
    set edges [dict create]
    foreach chain {0 90 180 270} {
        lassign [dict get [dict merge {0 {0 0} 90 {0 0} 180 {0 0} 270 {0 0}} $changes] $chain] rise fall
        dict set edges $chain [list [expr {fmod($offset + $chain + $rise + 720.0, 360.0)}] \
            [expr {fmod($offset + $chain + 180.0 + $fall + 720.0, 360.0)}]]
    }
    return $edges
}

proc figures {edges} {
    set figures [stats::quadrature $edges]
    return [digits 3 [list [dict get $figures 50] [dict get $figures 25]]]
}

test stats-6.1 {ideal edges} -body {
    figures [ideal 226.5]
} -result {0.000 0.000}
test stats-6.2 {chain 90 one degree late} -body {
    figures [ideal 226.5 {90 {1 1}}]
} -result {0.500 0.000}
test stats-6.3 {chain 0 falling two degrees late} -body {
    figures [ideal 226.5 {0 {0 2}}]
} -result {-0.500 0.500}
test stats-6.4 {chain 0 one degree late, the reference itself} -body {
    figures [ideal 226.5 {0 {1 1}}]
} -result {-0.500 0.000}
test stats-6.5 {chain 270 wider by a degree a side, edges across 0} -body {
    figures [ideal 359.5 {270 {-1 1}}]
} -result {0.000 -0.500}
test stats-6.6 {chain 180 early} -body {
    figures [ideal 10.0 {180 {-3 -3}}]
} -result {1.500 0.000}
test stats-6.7 {a missing chain} -body {
    stats::quadrature [dict remove [ideal 10.0] 180]
} -returnCodes error -result {stats: no edges of chain 180}
test stats-6.8 {a garbled edge} -body {
    stats::quadrature [dict replace [ideal 10.0] 90 {100.0 x}]
} -returnCodes error -result {stats: edges of chain 90 are not two numbers: '100.0 x'}

cleanupTests
