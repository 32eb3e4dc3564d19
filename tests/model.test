package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {wave dft rf compression model} {
    source [file join $root meas $library.tcl]
}
set pi [expr {acos(-1)}]
namespace import ::math::complexnumbers::complex
set folder [makeDirectory model_run]

proc near {got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        return "$got against $want"
    }
    return ok
}

# a wrdata file: names, then rows; a complex column appears twice under its name
proc write_table {name header rows} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.12e $value}] " "]
    }
    close $channel
    return $path
}

# two tones through y = gain (x + a3 x^3), at baseband, over one period of the spacing
proc cubic_levels {amplitude a3 gain} {
    set fif 5e6
    set spacing 1e6
    set step 2e-9
    set time {}
    set values {}
    for {set k 0} {$k <= 500} {incr k} {
        set t [expr {$k * $step}]
        set x [expr {$amplitude * (cos(2 * $::pi * $fif * $t) + cos(2 * $::pi * ($fif + $spacing) * $t))}]
        lappend time $t
        lappend values [expr {$gain * ($x + $a3 * $x ** 3)}]
    }
    return [model::products $time $values $fif $spacing 0.0]
}

test model-1.1 {a known cubic gives its known intercept} -body {
    # port amplitude at the intercept sqrt(4 / (3 |a3|)), the port at e/2
    set a3 -2.0
    set powers {}
    set fundamentals {}
    set products {}
    foreach pin {-50 -45 -40 -35 -30} {
        set levels [cubic_levels [expr {[rf::emf $pin] / 2.0}] $a3 3.0]
        lappend powers $pin
        lappend fundamentals [dict get $levels fundamental]
        lappend products [dict get $levels im3]
    }
    set want [rf::dbm [expr {2.0 * sqrt(4.0 / (3.0 * abs($a3)))}]]
    near [dict get [model::intercept $powers $fundamentals $products] iip3] $want 0.05
} -result ok
test model-1.2 {powers in any order} -body {
    set forward [model::intercept {-40 -35 -30} {-20 -15 -10} {-100 -85 -70}]
    set backward [model::intercept {-30 -40 -35} {-10 -20 -15} {-70 -100 -85}]
    near [dict get $forward iip3] [dict get $backward iip3] 1e-9
} -result ok
test model-1.3 {intercept by hand} -body {
    # fundamental = pin + 20, product = 3 pin + 100, so pin + 20 = 3 pin + 100 at -40
    near [dict get [model::intercept {-60 -55 -50} {-40 -35 -30} {-80 -65 -50}] iip3] -40.0 1e-9
} -result ok
test model-1.4 {a 1:2 slope fails} -body {
    model::intercept {-40 -35 -30} {-20 -15 -10} {-100 -90 -80}
} -returnCodes error -match glob -result {*not 1:3*}
test model-1.5 {a compressed fundamental fails} -body {
    model::intercept {-40 -30 -20} {-20 -12 -6} {-100 -70 -40}
} -returnCodes error -match glob -result {*not 1:3*}
test model-1.6 {two points are too few} -body {
    model::intercept {-40 -35} {-20 -15} {-100 -85}
} -returnCodes error -match glob -result {*at least 3*}
test model-1.7 {a product below the fundamental of a stronger cubic} -body {
    set weak [cubic_levels 0.01 -1.0 1.0]
    set strong [cubic_levels 0.01 -4.0 1.0]
    near [expr {[dict get $strong im3] - [dict get $weak im3]}] [expr {20 * log10(4.0)}] 0.01
} -result ok

# ekv channel conductance on a grid, from known parameters
proc switch_table {beta vt0 n m temp {name switch.txt}} {
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set rows {}
    for {set gate 0.0} {$gate <= 1.4001} {set gate [expr {$gate + 0.02}]} {
        for {set node 0.0} {$node <= 1.2001} {set node [expr {$node + 0.05}]} {
            lappend rows [list $gate $gate $node [model::conductance $beta $vt0 $n $m $gate $node $ut]]
        }
    }
    return [write_table $name "v-sweep gate level conductance" $rows]
}

test model-2.1 {switch parameters come back} -body {
    set fit [model::switch [wave::read [switch_table 0.018 0.45 1.15 1.6 27]] 1.2 0.3 27]
    list [near [dict get $fit beta] 0.018 1e-5] [near [dict get $fit vt0] 0.45 1e-3] \
        [near [dict get $fit n] 1.15 1e-3] [near [dict get $fit m] 1.6 1e-3]
} -result {ok ok ok ok}
test model-2.2 {on-resistance at the gate high and vcm} -body {
    set fit [model::switch [wave::read [switch_table 0.018 0.45 1.15 1.6 -20]] 1.08 0.27 -20]
    set ut [expr {1.380649e-23 * 253.15 / 1.602176634e-19}]
    near [dict get $fit ron] [expr {1.0 / [model::conductance 0.018 0.45 1.15 1.6 1.08 0.25 $ut]}] 1e-6
} -result ok
test model-2.3 {a conductance that rises with the node voltage fails} -body {
    set rows {}
    for {set gate 0.6} {$gate <= 1.2001} {set gate [expr {$gate + 0.05}]} {
        for {set node 0.0} {$node <= 0.6001} {set node [expr {$node + 0.05}]} {
            lappend rows [list $gate $gate $node [expr {0.01 * ($gate + $node)}]]
        }
    }
    model::switch [wave::read [write_table rising.txt "v-sweep gate level conductance" $rows]] 1.2 0.3 27
} -returnCodes error -match glob -result {*fall with node voltage*}
test model-2.4 {a missing column fails} -body {
    set path [write_table nolevel.txt "v-sweep gate conductance" {{0 0 1e-9} {1 1 1e-3}}]
    model::switch [wave::read $path] 1.2 0.3 27
} -returnCodes error -match glob -result {*level*}

# gate of a driver: an rc edge of time constant tau after each threshold crossing
proc lo_table {tau duty high low} {
    set flo 5e9
    set period [expr {1.0 / $flo}]
    set rows {}
    set level $low
    set step 0.5e-12
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {fmod($t, $period) / $period}]
        set target [expr {$phase < $duty ? $high : $low}]
        set level [expr {$target + ($level - $target) * exp(-$step / $tau)}]
        lappend rows [list $t 0 $level $flo 0.894 20e-12]
    }
    return [write_table lo.txt "time v(emf) v(gate) v(flo_hz) v(lo_emf_v) v(lo_edge_s)" $rows]
}

test model-3.1 {lo levels, edge and duty come back} -body {
    set fit [model::lo [wave::read [lo_table 12e-12 0.52 1.2 0.0]]]
    list [near [dict get $fit tau] 12e-12 0.3e-12] [near [dict get $fit duty] 0.52 0.003] \
        [near [dict get $fit vhigh] 1.2 0.01] [near [dict get $fit vlow] 0.0 0.01]
} -result {ok ok ok ok}
test model-3.2 {a duty above half lowers the threshold} -body {
    set high [dict get [model::lo [wave::read [lo_table 12e-12 0.55 1.2 0.0]]] vth]
    set low [dict get [model::lo [wave::read [lo_table 12e-12 0.45 1.2 0.0]]] vth]
    list [expr {$high < 0}] [expr {$low > 0}] [near [expr {$high + $low}] 0.0 0.01]
} -result {1 1 ok}
test model-3.3 {a gate that does not swing fails} -body {
    model::lo [wave::read [lo_table 12e-12 0.5 0.4 0.0]]
} -returnCodes error -match glob -result {*swings only*}

# held ac runs of a known network, one side: series rin lin cin at the port,
# gm into a tank rt lt ct, cc to the quad node with rb and cq
proc lna_tables {values} {
    dict with values {}
    set frequencies {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend frequencies [expr {4.75e9 + $k * 10e6}]
    }
    set source {}
    set tank {}
    set quad {}
    foreach f $frequencies {
        set w [expr {2 * $::pi * $f}]
        # differential admittances are half of one side's
        set yt [complex [expr {0.5 / $rt}] [expr {0.5 * ($w * $ct - 1.0 / ($w * $lt))}]]
        set ycc [complex 0 [expr {0.5 * $w * $cc}]]
        set yq [complex [expr {0.5 / $rb}] [expr {0.5 * $w * $cq}]]
        set y11 [model::c::+ $yt $ycc]
        set y22 [model::c::+ $yq $ycc]
        set y12 [model::c::* [complex -1 0] $ycc]
        set det [model::c::- [model::c::* $y11 $y22] [model::c::* $y12 $y12]]
        set z11 [model::c::/ $y22 $det]
        set z22 [model::c::/ $y11 $det]
        set z12 [model::c::/ [model::c::* [complex -1 0] $y12] $det]
        set zin [complex [expr {2 * $rin}] [expr {2 * ($w * $lin - 1.0 / ($w * $cin))}]]
        set iport [model::c::/ [complex 1 0] [model::c::+ [complex 100 0] $zin]]
        set vport [model::c::* $zin $iport]
        set current [model::c::* [complex $gm 0] $vport]
        set vd [model::c::* $z11 $current]
        set vm [model::c::* $z12 $current]
        lappend source [list $f {*}$vport {*}$vd {*}$vm {*}$iport]
        lappend tank [list $f {*}$z11 {*}$z12]
        lappend quad [list $f {*}$z12 {*}$z22]
    }
    set w [expr {2 * $::pi * 1e6}]
    set zlow [model::c::/ [complex 1 0] [complex [expr {0.5 / $rb}] [expr {0.5 * $w * $cq}]]]
    return [list \
        [wave::read [write_table source.txt "frequency vport vport vtank vtank vquad vquad iport iport" $source]] \
        [wave::read [write_table tank.txt "frequency vtank vtank vquad vquad" $tank]] \
        [wave::read [write_table quad.txt "frequency vtank vtank vquad vquad" $quad]] \
        [wave::read [write_table bias.txt "frequency vquad vquad" [list [list 1e6 {*}$zlow]]]]]
}
set network {rin 40.0 lin 4.8e-9 cin 0.18e-12 gm 0.045 rt 150.0 lt 2.5e-9 ct 0.35e-12 cc 1.9e-12 cq 30e-15 rb 5000.0}

test model-4.1 {a known network comes back} -body {
    set fit [dict get [model::lna {*}[lna_tables $network] 5.25e9] values]
    set result {}
    dict for {name want} $network {
        lappend result $name [near [expr {[dict get $fit $name] / $want}] 1.0 1e-3]
    }
    set result
} -result {rin ok lin ok cin ok gm ok rt ok lt ok ct ok cc ok cq ok rb ok}
test model-4.2 {twice the transconductance reads twice} -body {
    set fit [dict get [model::lna {*}[lna_tables [dict replace $network gm 0.09]] 5.25e9] values]
    near [dict get $fit gm] 0.09 1e-5
} -result ok
test model-4.3 {a band point off the sweep fails} -body {
    model::lna {*}[lna_tables $network] 5.2555e9
} -returnCodes error -match glob -result {*no point*}
test model-4.4 {the low-gain tank comes back} -body {
    set high [dict get [model::lna {*}[lna_tables $network] 5.25e9] values]
    set low [dict get [model::lna {*}[lna_tables [dict replace $network rt 18.0]] 5.25e9] values]
    near [model::tank_low $high $low] 18.0 0.02
} -result ok
test model-4.5 {swapped gain modes fail} -body {
    model::tank_low {rt 18.0 gm 0.045} {rt 150.0 gm 0.045}
} -returnCodes error -match glob -result {*low-gain tank resistance*}
test model-4.6 {an lna that moves with the gain mode fails} -body {
    model::tank_low {rt 150.0 gm 0.045} {rt 18.0 gm 0.0405}
} -returnCodes error -match glob -result {*transconductance moves by -10.0 %*}
test model-4.7 {a low-gain resistance that is not a number fails} -body {
    model::tank_low {rt 150.0 gm 0.045} {rt nan gm 0.045}
} -returnCodes error -match glob -result {*low-gain tank resistance nan*}

# two tones at the port and their quad voltage through a flat transfer
proc tone_table {a3 transfer gain} {
    set frf 5.25e9
    set spacing 20e6
    set f1 [expr {$frf - $spacing / 2}]
    set f2 [expr {$frf + $spacing / 2}]
    set rows {}
    set step 2e-12
    for {set k 0} {$k <= 30000} {incr k} {
        set t [expr {$k * $step}]
        set v [expr {0.03 * cos(2 * $::pi * $f1 * $t) + 0.03 * cos(2 * $::pi * $f2 * $t + 0.4)}]
        set current [expr {$gain * ($v + $a3 * $v ** 3)}]
        lappend rows [list $t $v [expr {$transfer * $current}] $spacing $frf]
    }
    return [wave::read [write_table tones.txt "time vport vquad v(spacing_hz) v(frf_hz)" $rows]]
}
proc flat_lna {transfer gain} {
    set frequencies {}
    set transfers {}
    set gains {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend frequencies [expr {4.75e9 + $k * 10e6}]
        lappend transfers [complex $transfer 0]
        lappend gains [complex $gain 0]
    }
    return [dict create frequencies $frequencies transfer $transfers gains $gains]
}

test model-5.1 {a compressive cubic comes back with its sign} -body {
    set fit [model::cubic [tone_table -3.0 120.0 0.05] [flat_lna 120.0 0.05] 0.0]
    list [near [dict get $fit a3] -3.0 0.03] [near [dict get $fit angle_deg] 0.0 1.0]
} -result {ok ok}
test model-5.2 {an expansive cubic reads positive} -body {
    set fit [model::cubic [tone_table 3.0 120.0 0.05] [flat_lna 120.0 0.05] 0.0]
    near [dict get $fit a3] 3.0 0.03
} -result ok
test model-5.3 {the transfer divides out} -body {
    set fit [model::cubic [tone_table -3.0 60.0 0.05] [flat_lna 60.0 0.05] 0.0]
    near [dict get $fit a3] -3.0 0.03
} -result ok

# the model's own gate as the driver's record, with a bump after each rising edge
proc drive_table {vhigh bump} {
    set drive {vlow 0.0 vth 0.0 tau 12e-12}
    lassign [model::gate_wave $drive $vhigh 0.894 20e-12 [expr {1.0 / 5.2e9}] 1.0] time gate
    set rows {}
    foreach t $time level $gate {
        set phase [expr {fmod($t * 5.2e9, 1.0)}]
        if {$phase > 0.2 && $phase < 0.45} {
            set level [expr {$level + $bump}]
        }
        lappend rows [list $t 0 $level 5.2e9 0.894 20e-12]
    }
    return [wave::read [write_table drive.txt "time v(emf) v(gate) v(flo_hz) v(lo_emf_v) v(lo_edge_s)" $rows]]
}
set strong {beta 0.018 vt0 0.45 n 1.15 m 1.6}

test model-3.5 {the model's own gate gives its level back} -body {
    set fit [model::drive [drive_table 1.2 0.0] {vlow 0.0 vth 0.0 tau 12e-12 vhigh 1.2} $strong 0.3 27 1.0]
    near [dict get $fit vhigh] 1.2 0.002
} -result ok
test model-3.6 {an overshoot raises the level} -body {
    set fit [model::drive [drive_table 1.2 0.08] {vlow 0.0 vth 0.0 tau 12e-12 vhigh 1.2} $strong 0.3 27 1.0]
    list [expr {[dict get $fit vhigh] > 1.22}] [expr {[dict get $fit vhigh] < 1.28}]
} -result {1 1}
test model-3.7 {a record without its gate fails} -body {
    set path [write_table nogate.txt "time v(emf) v(flo_hz) v(lo_emf_v) v(lo_edge_s)" {{0 0 5.2e9 0.894 20e-12} {1e-12 0 5.2e9 0.894 20e-12}}]
    model::drive [wave::read $path] {vlow 0.0 vth 0.0 tau 12e-12 vhigh 1.2} $strong 0.3 27 1.0
} -returnCodes error -match glob -result {*gate*}

test model-3.4 {median of an odd and an even count} -body {
    list [model::median {3 1 2}] [model::median {4 1 3 2}]
} -result {2 2.5}

test model-6.1 {stepped compression record} -body {
    # steps of 60 ns after 60 ns, gains 10 dB then 9 dB
    set fif 20e6
    set rows {}
    for {set k 0} {$k <= 18000} {incr k} {
        set t [expr {$k * 10e-12}]
        set level [expr {$t < 120e-9 ? 1.0 : 2.0}]
        set gain [expr {$t < 120e-9 ? 10.0 : 9.0}]
        set vi [expr {$level * 0.01 / 2 * 10 ** ($gain / 20) * cos(2 * $::pi * $fif * $t)}]
        lappend rows [list $t $vi $level 0.01 60e-9 60e-9 5.25e9 [expr {5.25e9 - $fif}]]
    }
    set data [wave::read [write_table compression.txt "time vi v(envelope) v(emf_v) v(step_s) v(settle_s) v(frf_hz) v(flo_hz)" $rows]]
    lassign [compression::record $data] powers gains
    list [lmap p $powers {format %.2f $p}] [lmap g $gains {format %.2f $g}]
} -result {{-39.03 -33.01} {10.00 9.00}}

# the I output of one tone fif above the lo, with a stronger tone at 2 fif
proc tone_record {amplitude emf frf flo {columns "time vi vq v(emf_v) v(frf_hz) v(flo_hz)"}} {
    set fif [expr {$frf - $flo}]
    set rows {}
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 10e-12}]
        set values [dict create time $t vq 0 v(emf_v) $emf v(frf_hz) $frf v(flo_hz) $flo \
            vi [expr {$amplitude * cos(2 * $::pi * $fif * $t + 0.7) + 0.3 * cos(4 * $::pi * $fif * $t)}]]
        lappend rows [lmap column $columns {dict get $values $column}]
    }
    return [wave::read [write_table tone.txt $columns $rows]]
}

test model-7.1 {one tone's gain against e/2} -body {
    # 50 mV out of 20 mV emf, 10 mV at the port, is 14 dB
    near [model::tone_gain [tone_record 0.05 0.02 5.25e9 5.23e9]] [expr {20 * log10(5.0)}] 0.01
} -result ok
test model-7.2 {a tone below the lo fails} -body {
    model::tone_gain [tone_record 0.05 0.02 5.23e9 5.25e9]
} -returnCodes error -match glob -result {*not above it*}
test model-7.3 {a record shorter than one period fails} -body {
    model::tone_gain [tone_record 0.05 0.02 5.25e9 5.2499e9]
} -returnCodes error -match glob -result {*runs past the record*}
test model-7.4 {a record without its output fails} -body {
    model::tone_gain [tone_record 0.05 0.02 5.25e9 5.23e9 "time v(emf_v) v(frf_hz) v(flo_hz)"]
} -returnCodes error -match glob -result {*vi*}

# lo record of a q-wired bank at three codes: a sine at the source and a limited
# gate, delayed by its code's delay, each until the end of that code's part
proc trim_record {delays {stops {2e-9 3e-9 4e-9}} {gate_swing 0.6} {name trim.txt}} {
    set flo 5e9
    set columns "time v(emf) v(gate) v(flo_hz) v(lo_emf_v) v(lo_edge_s) v(centre_stop_s) v(lowest_stop_s) v(highest_stop_s)"
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-12}]
        set delay [lindex $delays end]
        foreach stop $stops value $delays {
            if {$t <= $stop} {
                set delay $value
                break
            }
        }
        set gate [expr {0.6 + $gate_swing * tanh(sin(2 * $::pi * $flo * ($t - $delay)) / 0.1)}]
        lappend rows [list $t [expr {0.447 * sin(2 * $::pi * $flo * $t)}] $gate $flo 0.894 20e-12 {*}$stops]
    }
    return [wave::read [write_table $name $columns $rows]]
}

test model-8.1 {a known delay per code comes back} -body {
    set fit [model::code_delay [trim_record {45e-12 40e-12 50.8e-12}] 0 63]
    list [near [expr {[dict get $fit delay] / (10.8e-12 / 63)}] 1.0 1e-3] \
        [near [dict get $fit lowest] 40e-12 0.05e-12] [near [dict get $fit highest] 50.8e-12 0.05e-12]
} -result {ok ok ok}
test model-8.2 {a gate that leads its source gives the same step} -body {
    set fit [model::code_delay [trim_record {-68e-12 -73.8e-12 -63e-12}] 0 63]
    near [expr {[dict get $fit delay] / (10.8e-12 / 63)}] 1.0 1e-3
} -result ok
test model-8.3 {delays either side of half a period} -body {
    # 95 ps and 105 ps lie either side of the 100 ps wrap at 5 ghz
    set fit [model::code_delay [trim_record {100e-12 95e-12 105e-12}] 0 63]
    near [expr {[dict get $fit delay] / (10e-12 / 63)}] 1.0 1e-3
} -result ok
test model-8.4 {a delay that falls with the code fails} -body {
    model::code_delay [trim_record {45e-12 50.8e-12 40e-12}] 0 63
} -returnCodes error -match glob -result {*delay falls by 10.8 ps from code 0 to code 63*}
test model-8.5 {codes the wrong way round fail} -body {
    model::code_delay [trim_record {45e-12 40e-12 50.8e-12}] 63 0
} -returnCodes error -match glob -result {*not a lower and a higher whole code*}
test model-8.6 {parts shorter than three periods fail} -body {
    model::code_delay [trim_record {45e-12 40e-12 50.8e-12} {2e-9 2.4e-9 4e-9}] 0 63
} -returnCodes error -match glob -result {*no three periods*}
test model-8.7 {a gate that does not switch fails} -body {
    model::code_delay [trim_record {45e-12 40e-12 50.8e-12} {2e-9 3e-9 4e-9} 0.0] 0 63
} -returnCodes error -match glob -result {*gate carries*}
test model-8.8 {a record without the ends of its codes fails} -body {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend rows [list [expr {$k * 1e-12}] 0 0 5e9 0.894 20e-12 2e-9]
    }
    set path [write_table noends.txt "time v(emf) v(gate) v(flo_hz) v(lo_emf_v) v(lo_edge_s) v(centre_stop_s)" $rows]
    model::code_delay [wave::read $path] 0 63
} -returnCodes error -match glob -result {*lowest_stop_s*}
test model-8.9 {a garbled record fails} -body {
    set path [file join $folder garbled.txt]
    set channel [open $path w]
    puts $channel "time v(emf) v(gate) v(flo_hz)"
    puts $channel "0 0 0 5e9"
    puts $channel "1e-12 0 ** 5e9"
    close $channel
    model::code_delay [wave::read $path] 0 63
} -returnCodes error -match glob -result {*non-numeric*}
test model-8.10 {the lo fit reads the centre code alone} -body {
    set centre [model::until [trim_record {45e-12 40e-12 50.8e-12}] 2e-9]
    list [near [lindex [wave::column $centre time] end] 2e-9 1e-15] [llength [wave::column $centre v(gate)]] \
        [near [model::gate_delay $centre 2e-9] 45e-12 0.05e-12]
} -result {ok 2001 ok}
test model-8.11 {a stop before the record fails} -body {
    model::until [trim_record {45e-12 40e-12 50.8e-12}] -1e-9
} -returnCodes error -match glob -result {*no record before*}

cleanupTests
