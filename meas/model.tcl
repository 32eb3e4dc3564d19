package require math::complexnumbers

namespace eval model {
    namespace import ::math::complexnumbers::complex ::math::complexnumbers::conj \
        ::math::complexnumbers::mod ::math::complexnumbers::real ::math::complexnumbers::imag \
        ::math::complexnumbers::arg
    namespace eval c {
        namespace import ::math::complexnumbers::+ ::math::complexnumbers::- \
            ::math::complexnumbers::* ::math::complexnumbers::/
    }
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # fit window about the band point, and the switch fit's reach about vcm
    variable band 0.25e9
    variable reach 0.3
    variable switch_error 0.2
    variable slope_tolerance {0.15 0.3}

    # change of the lna's transconductance allowed between the gain modes
    variable mode_tolerance 0.05
}

# a complex column of a wrdata file, NAME.re and NAME.im
proc model::column {data name} {
    set values {}
    foreach re [wave::column $data $name.re] im [wave::column $data $name.im] {
        lappend values [complex $re $im]
    }
    return $values
}

# the value of a swept column at one frequency of the sweep
proc model::at {frequencies values frequency} {
    foreach f $frequencies value $values {
        if {abs($f - $frequency) <= 1e-6 * $frequency} {
            return $value
        }
    }
    error "model: no point at $frequency Hz in the sweep"
}

# least squares of y = p1 x1 + p2 x2
proc model::pair {x1 x2 y} {
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set b1 0.0
    set b2 0.0
    foreach a $x1 b $x2 value $y {
        set s11 [expr {$s11 + $a * $a}]
        set s12 [expr {$s12 + $a * $b}]
        set s22 [expr {$s22 + $b * $b}]
        set b1 [expr {$b1 + $a * $value}]
        set b2 [expr {$b2 + $b * $value}]
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {abs($det) <= 1e-12 * $s11 * $s22} {
        error "model: singular fit"
    }
    return [list [expr {($b1 * $s22 - $b2 * $s12) / $det}] [expr {($s11 * $b2 - $s12 * $b1) / $det}]]
}

# straight line y = a + b x, returns {a b}
proc model::line {x y} {
    set ones {}
    foreach value $x {
        lappend ones 1.0
    }
    return [pair $ones $x $y]
}

# LNA, tank and quad-node parameters of one side, from the held AC runs:
# source drive (vport vtank vquad iport), a differential test current into the
# tank (vtank vquad), one into the quad nodes (vtank vquad), and one into the
# quad nodes at low frequency (vquad). Differential admittances are twice
# those of one side.
proc model::lna {source tank quad bias frf} {
    variable pi
    variable band

    set frequencies [wave::column $source frequency]
    if {$frequencies ne [wave::column $tank frequency] || $frequencies ne [wave::column $quad frequency]} {
        error "model: the ac runs do not share their frequencies"
    }
    set vport [column $source vport]
    set iport [column $source iport]
    set vd [column $source vtank]
    set vm [column $source vquad]
    set z11 [column $tank vtank]
    set z21 [column $tank vquad]
    set z12 [column $quad vtank]
    set z22 [column $quad vquad]

    set gains {}
    set omegas {}
    set tank_x {}
    set tank_y {}
    set input_x {}
    set input_y {}
    set coupling {}
    set node {}
    foreach f $frequencies p $vport i $iport d $vd m $vm a $z11 b $z12 c $z21 e $z22 {
        set det [c::- [c::* $a $e] [c::* $b $c]]
        set y11 [c::/ $e $det]
        set y12 [c::/ [c::* [complex -1 0] $b] $det]
        set y21 [c::/ [c::* [complex -1 0] $c] $det]
        set y22 [c::/ $a $det]
        set ycc [c::* [complex -0.5 0] [c::+ $y12 $y21]]
        set ytank [c::* [complex 2 0] [c::- $y11 $ycc]]
        set yquad [c::* [complex 2 0] [c::- $y22 $ycc]]

        # lna current into the tank node, against the port voltage
        set current [c::+ [c::* $y11 $d] [c::* $y12 $m]]
        lappend gains [c::/ $current $p]

        if {abs($f - $frf) <= $band} {
            set omega [expr {2.0 * $pi * $f}]
            lappend omegas $omega
            lappend tank_x [list $omega [expr {-1.0 / $omega}]]
            lappend tank_y [imag $ytank]
            set zside [c::/ $p [c::* [complex 2 0] $i]]
            lappend input_x [list $omega [expr {-1.0 / $omega}]]
            lappend input_y [imag $zside]
            lappend coupling [expr {2.0 * [imag $ycc] / $omega}]
            lappend node [expr {[imag $yquad] / $omega}]
        }
    }
    if {[llength $omegas] < 3} {
        error "model: fewer than 3 points within $band Hz of $frf Hz"
    }

    # tank, omega ct - 1 / (omega lt)
    lassign [pair [lmap x $tank_x {lindex $x 0}] [lmap x $tank_x {lindex $x 1}] $tank_y] ct inverse_lt
    # input, omega lin - 1 / (omega cin), per side
    lassign [pair [lmap x $input_x {lindex $x 0}] [lmap x $input_x {lindex $x 1}] $input_y] lin inverse_cin

    set centre [at $frequencies $gains $frf]
    set zin [c::/ [at $frequencies $vport $frf] [at $frequencies $iport $frf]]
    set point [lsearch -exact [lmap f $frequencies {expr {abs($f - $frf) <= 1e-6 * $frf}}] 1]

    # tank conductance at the band point
    set a [lindex $z11 $point]
    set b [lindex $z12 $point]
    set c [lindex $z21 $point]
    set e [lindex $z22 $point]
    set det [c::- [c::* $a $e] [c::* $b $c]]
    set ycc [c::* [complex -0.5 0] [c::+ [c::/ [c::* [complex -1 0] $b] $det] [c::/ [c::* [complex -1 0] $c] $det]]]
    set gtank [expr {2.0 * [real [c::- [c::/ $e $det] $ycc]]}]

    # rb from the quad nodes at low frequency, where cc is open
    set zlow [lindex [column $bias vquad] 0]
    set glow [real [c::/ [complex 2 0] $zlow]]

    set values [dict create \
        rin [expr {[real $zin] / 2.0}] lin $lin cin [expr {1.0 / $inverse_cin}] \
        gm [mod $centre] rt [expr {1.0 / $gtank}] lt [expr {1.0 / $inverse_lt}] ct $ct \
        cc [mean $coupling] cq [expr {max(0.0, [mean $node])}] rb [expr {1.0 / $glow}]]
    foreach name {rin lin cin gm rt lt ct cc rb} {
        if {![wave::number [dict get $values $name]] || [dict get $values $name] <= 0} {
            error "model: fitted $name is [dict get $values $name], not a positive number"
        }
    }
    return [dict create values $values frequencies $frequencies gains $gains transfer $z21]
}

# Tank resistance in low gain, from the held-off fits of both gain modes. The
# shunt leaves the lna as it is and can only lower the tank's resistance.
proc model::tank_low {high low} {
    variable mode_tolerance
    set rt [dict get $high rt]
    set rt_low [dict get $low rt]
    if {![wave::number $rt_low] || $rt_low <= 0 || $rt_low >= $rt} {
        error "model: low-gain tank resistance $rt_low ohm against $rt ohm in high gain"
    }
    set change [expr {[dict get $low gm] / [dict get $high gm] - 1.0}]
    if {abs($change) > $mode_tolerance} {
        error [format "model: the lna's transconductance moves by %.1f %% in low gain" [expr {100.0 * $change}]]
    }
    return $rt_low
}

proc model::mean {values} {
    if {[llength $values] == 0} {
        error "model: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc model::median {values} {
    if {[llength $values] == 0} {
        error "model: median of nothing"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

proc model::phasor {amplitude phase} {
    variable pi
    set radians [expr {$phase * $pi / 180.0}]
    return [complex [expr {$amplitude * cos($radians)}] [expr {$amplitude * sin($radians)}]]
}

# Third-order term of the LNA, in 1/V^2 of the port voltage, from two tones
# read at the port and at the quad input. Each tone's tank current is the quad
# voltage over the transfer from tank current to quad voltage. For
# i = g (v + a3 v^3) the lower product is (3/4) g a3 V1^2 conj(V2). The bias
# network's memory turns the product off the real axis, so its size is kept and
# the angle is returned as a check.
proc model::cubic {tones lna settle} {
    set time [wave::column $tones time]
    set spacing [lindex [wave::column $tones v(spacing_hz)] 0]
    set frf [lindex [wave::column $tones v(frf_hz)] 0]
    set f1 [expr {$frf - $spacing / 2.0}]
    set f2 [expr {$frf + $spacing / 2.0}]
    set lower [expr {2.0 * $f1 - $f2}]
    set upper [expr {2.0 * $f2 - $f1}]

    set port [wave::column $tones vport]
    set output [wave::column $tones vquad]
    foreach name {v1 v2} f [list $f1 $f2] {
        set $name [phasor {*}[dft::bin $time $port $f $settle [expr {round($f / $spacing)}]]]
    }
    set frequencies [dict get $lna frequencies]
    set currents {}
    foreach f [list $f1 $f2 $lower $upper] {
        set quad [phasor {*}[dft::bin $time $output $f $settle [expr {round($f / $spacing)}]]]
        lappend currents [c::/ $quad [at $frequencies [dict get $lna transfer] $f]]
    }
    lassign $currents i1 i2 i3 i4

    set g3 [at $frequencies [dict get $lna gains] $lower]
    set g4 [at $frequencies [dict get $lna gains] $upper]
    set a3_lower [c::/ [c::* [complex [expr {4.0 / 3.0}] 0] $i3] [c::* $g3 [c::* [c::* $v1 $v1] [conj $v2]]]]
    set a3_upper [c::/ [c::* [complex [expr {4.0 / 3.0}] 0] $i4] [c::* $g4 [c::* [c::* $v2 $v2] [conj $v1]]]]

    # the size of the product sets the intercept, its sign whether the lna compresses
    set size [expr {([mod $a3_lower] + [mod $a3_upper]) / 2.0}]
    set a3 [expr {[real $a3_lower] + [real $a3_upper] < 0 ? -$size : $size}]

    # a memoryless cubic gives a real a3, so its angle off the real axis is a check
    set angle 0.0
    foreach estimate [list $a3_lower $a3_upper] {
        set angle [expr {max($angle, abs(atan([imag $estimate] / [real $estimate])) * 180.0 / acos(-1))}]
    }
    return [dict create a3 $a3 angle_deg $angle port_v [expr {([mod $v1] + [mod $v2]) / 2.0}] \
        im3_dbc [expr {20.0 * log10(([mod $i3] + [mod $i4]) / ([mod $i1] + [mod $i2]))}]]
}

# Small-signal conductance of an ekv channel at equal source and drain voltage.
# m widens the interpolation between weak and strong inversion, which sets the
# weak-inversion slope apart from n.
proc model::conductance {beta vt0 n m gate node ut} {
    set width [expr {$m * $ut}]
    set z [expr {(($gate - $vt0) / $n - $node) / (2.0 * $width)}]
    if {$z > 40} {
        set softplus $z
    } else {
        set softplus [expr {log(1.0 + exp($z))}]
    }
    return [expr {2.0 * $n * $beta * $width * $softplus / (1.0 + exp(-$z))}]
}

# ekv beta, vt0, n and m of one switch from its conductance against gate and node
# voltage, fitted over the upper half of the gate swing and vcm +- reach
proc model::switch {data vdd vcm temp} {
    variable boltzmann
    variable charge
    variable reach
    variable switch_error

    set ut [expr {$boltzmann * ($temp + 273.15) / $charge}]
    set gates {}
    set nodes {}
    set measured {}
    set reference 0.0
    foreach gate [wave::column $data gate] node [wave::column $data level] value [wave::column $data conductance] {
        if {$gate < $vdd / 2.0 - 1e-9 || $gate > $vdd + 1e-9} {
            continue
        }
        if {abs($node - $vcm) > $reach + 1e-9 || $node < 0} {
            continue
        }
        lappend gates $gate
        lappend nodes $node
        lappend measured $value
        if {abs($gate - $vdd) < 1e-6 && abs($node - $vcm) < 0.026} {
            set reference [expr {max($reference, $value)}]
        }
    }
    if {[llength $measured] < 10} {
        error "model: [llength $measured] switch points in the fit range"
    }
    if {$reference <= 0} {
        error "model: no switch conductance at the gate high and vcm"
    }

    # start from the strong-inversion line g = beta (vg - vt0 - n v)
    set x1 {}
    set x2 {}
    set x3 {}
    set y {}
    foreach gate $gates node $nodes value $measured {
        if {$value > 0.3 * $reference} {
            lappend x1 1.0
            lappend x2 $gate
            lappend x3 $node
            lappend y $value
        }
    }
    if {[llength $y] < 3} {
        error "model: too few strong-inversion switch points"
    }
    lassign [triple $x1 $x2 $x3 $y] b0 b1 b2
    if {$b1 <= 0 || $b2 >= 0} {
        error "model: switch conductance does not rise with gate and fall with node voltage"
    }
    set parameters [list $b1 [expr {-$b0 / $b1}] [expr {-$b2 / $b1}] 1.0]

    # gauss-newton on the error relative to the on conductance
    set lambda 1e-3
    set cost [switch_cost $parameters $gates $nodes $measured $reference $ut]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        lassign [switch_step $parameters $gates $nodes $measured $reference $ut $lambda] trial
        set trial_cost [switch_cost $trial $gates $nodes $measured $reference $ut]
        if {$trial_cost < $cost} {
            set converged [expr {$cost - $trial_cost < 1e-10 * $cost}]
            set parameters $trial
            set cost $trial_cost
            set lambda [expr {$lambda / 3.0}]
            if {$converged} {
                break
            }
        } else {
            set lambda [expr {$lambda * 10.0}]
        }
    }
    lassign $parameters beta vt0 n m
    if {$beta <= 0 || $n <= 0.5 || $n > 4 || $m <= 0.3 || $m > 4} {
        error "model: switch fit gave beta $beta, n $n, m $m"
    }

    # worst error at the gate high near vcm, where the switches spend their on time
    set worst 0.0
    foreach gate $gates node $nodes value $measured {
        if {abs($gate - $vdd) < 1e-6 && abs($node - $vcm) <= 0.2 + 1e-9} {
            set fit [conductance $beta $vt0 $n $m $gate $node $ut]
            set worst [expr {max($worst, abs($fit - $value) / $value)}]
        }
    }
    if {$worst > $switch_error} {
        error "model: switch fit misses by [format %.1f [expr {100 * $worst}]] % at the gate high"
    }
    return [dict create beta $beta vt0 $vt0 n $n m $m error $worst ron [expr {1.0 / $reference}]]
}

proc model::switch_cost {parameters gates nodes measured reference ut} {
    set cost 0.0
    foreach gate $gates node $nodes value $measured {
        set residual [expr {([conductance {*}$parameters $gate $node $ut] - $value) / $reference}]
        set cost [expr {$cost + $residual * $residual}]
    }
    return $cost
}

proc model::switch_step {parameters gates nodes measured reference ut lambda} {
    set count [llength $parameters]
    set steps {}
    foreach value $parameters {
        lappend steps [expr {1e-6 * max(abs($value), 1e-3)}]
    }
    set normal [lrepeat $count [lrepeat $count 0.0]]
    set right [lrepeat $count 0.0]
    foreach gate $gates node $nodes value $measured {
        set base [conductance {*}$parameters $gate $node $ut]
        set residual [expr {($base - $value) / $reference}]
        set row {}
        foreach index [lsearch -all $parameters *] step $steps {
            set shifted [lreplace $parameters $index $index [expr {[lindex $parameters $index] + $step}]]
            lappend row [expr {([conductance {*}$shifted $gate $node $ut] - $base) / $step / $reference}]
        }

        # (J'J + lambda diag) delta = -J'r
        for {set i 0} {$i < $count} {incr i} {
            lset right $i [expr {[lindex $right $i] - [lindex $row $i] * $residual}]
            for {set j 0} {$j < $count} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        lset normal $i $i [expr {[lindex $normal $i $i] * (1.0 + $lambda)}]
    }
    set trial {}
    foreach value $parameters change [solve $normal $right] {
        lappend trial [expr {$value + $change}]
    }
    return [list $trial]
}

# least squares of y = p1 x1 + p2 x2 + p3 x3
proc model::triple {x1 x2 x3 y} {
    set columns [list $x1 $x2 $x3]
    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    for {set k 0} {$k < [llength $y]} {incr k} {
        for {set i 0} {$i < 3} {incr i} {
            set a [lindex $columns $i $k]
            lset right $i [expr {[lindex $right $i] + $a * [lindex $y $k]}]
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $a * [lindex $columns $j $k]}]
            }
        }
    }
    return [solve $normal $right]
}

# linear system by gaussian elimination with partial pivoting
proc model::solve {a b} {
    set count [llength $b]
    set scale 0.0
    foreach row $a {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $column]) <= 1e-14 * $scale} {
            error "model: singular fit"
        }
        if {$pivot != $column} {
            set swap [lindex $a $pivot]
            lset a $pivot [lindex $a $column]
            lset a $column $swap
            set swap [lindex $b $pivot]
            lset b $pivot [lindex $b $column]
            lset b $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $a $row $column] / [lindex $a $column $column]}]
            for {set k $column} {$k < $count} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $column $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $column]}]
        }
    }
    set solution [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $solution
}

# Gate levels, edge time constant and port threshold of the lo drive, from the
# gate of one driver over its last three lo periods. A threshold off zero moves
# both crossings of the port's trapezoid, which sets the duty.
proc model::lo {data} {
    set time [wave::column $data time]
    set gate [wave::column $data v(gate)]
    set flo [lindex [wave::column $data v(flo_hz)] 0]
    set emf [lindex [wave::column $data v(lo_emf_v)] 0]
    set edge [lindex [wave::column $data v(lo_edge_s)] 0]
    set period [expr {1.0 / $flo}]
    set stop [lindex $time end]
    set start [expr {$stop - 3.0 * $period}]
    if {$start <= [lindex $time 0]} {
        error "model: lo record shorter than three periods"
    }

    set window {}
    set levels {}
    foreach t $time value $gate {
        if {$t >= $start} {
            lappend window $t
            lappend levels $value
        }
    }
    set top [tcl::mathfunc::max {*}$levels]
    set bottom [tcl::mathfunc::min {*}$levels]
    set swing [expr {$top - $bottom}]
    if {$swing <= 0.5} {
        error "model: lo gate swings only $swing V"
    }
    set low10 [expr {$bottom + 0.1 * $swing}]
    set high90 [expr {$bottom + 0.9 * $swing}]
    set middle [expr {$bottom + 0.5 * $swing}]

    set highs {}
    set lows {}
    set above 0.0
    set rises {}
    set mark ""
    set previous_t ""
    foreach t $window value $levels {
        if {$value >= $high90} {
            lappend highs $value
        } elseif {$value <= $low10} {
            lappend lows $value
        }
        if {$previous_t ne ""} {
            if {$previous_value >= $middle} {
                set above [expr {$above + $t - $previous_t}]
            }
            if {$previous_value < $low10 && $value >= $low10} {
                set mark [expr {$previous_t + ($low10 - $previous_value) / ($value - $previous_value) * ($t - $previous_t)}]
            }
            if {$mark ne "" && $previous_value < $high90 && $value >= $high90} {
                set cross [expr {$previous_t + ($high90 - $previous_value) / ($value - $previous_value) * ($t - $previous_t)}]
                lappend rises [expr {$cross - $mark}]
                set mark ""
            }
        }
        set previous_t $t
        set previous_value $value
    }
    if {[llength $rises] == 0} {
        error "model: no full rising edge of the lo gate"
    }
    set duty [expr {$above / ($stop - $start)}]
    set rise [mean $rises]
    return [dict create vhigh [median $highs] vlow [median $lows] tau [expr {$rise / log(9.0)}] \
        vth [expr {(0.5 - $duty) * $emf * $period / (2.0 * $edge)}] duty $duty rise $rise]
}

# The record up to stop, every column cut where its time passes stop
proc model::until {data stop} {
    set time [wave::column $data time]
    set count 0
    foreach t $time {
        if {$t > $stop + 1e-6 * abs($stop)} {
            break
        }
        incr count
    }
    if {$count < 2} {
        error "model: no record before $stop s"
    }
    set cut [dict create]
    dict for {name values} $data {
        dict set cut $name [lrange $values 0 [expr {$count - 1}]]
    }
    return $cut
}

# Delay of the gate's fundamental behind the lo source's, over the last three
# lo periods before stop
proc model::gate_delay {data stop} {
    set time [wave::column $data time]
    set flo [lindex [wave::column $data v(flo_hz)] 0]
    if {![wave::number $flo] || $flo <= 0} {
        error "model: lo frequency $flo Hz"
    }
    set start [expr {$stop - 3.0 / $flo}]
    lassign [dft::bin $time [wave::column $data v(emf)] $flo $start 3] source_amplitude source_phase
    lassign [dft::bin $time [wave::column $data v(gate)] $flo $start 3] gate_amplitude gate_phase
    if {!($gate_amplitude >= 0.1 * $source_amplitude)} {
        error [format "model: the gate carries %.3g V of the lo before %g s" $gate_amplitude $stop]
    }
    set lag [expr {fmod($source_phase - $gate_phase + 540.0, 360.0) - 180.0}]
    return [expr {$lag / 360.0 / $flo}]
}

# Delay of the gate per trim code, from a q-wired bank at the lowest and highest
# codes, each read before the end of its part of the record. The bank loads the
# port more at the higher code, so the delay must rise.
proc model::code_delay {data lowest highest} {
    set centre_stop [lindex [wave::column $data v(centre_stop_s)] 0]
    set lowest_stop [lindex [wave::column $data v(lowest_stop_s)] 0]
    set highest_stop [lindex [wave::column $data v(highest_stop_s)] 0]
    set flo [lindex [wave::column $data v(flo_hz)] 0]
    if {![wave::number $flo] || $flo <= 0} {
        error "model: lo frequency $flo Hz"
    }
    set period [expr {1.0 / $flo}]
    if {!($centre_stop <= $lowest_stop - 3.0 * $period && $lowest_stop <= $highest_stop - 3.0 * $period)} {
        error "model: the codes' parts of the lo record, ending at $centre_stop, $lowest_stop and $highest_stop s, leave no three periods to each"
    }
    if {!([string is integer -strict $lowest] && [string is integer -strict $highest] && $highest > $lowest)} {
        error "model: codes $lowest and $highest, not a lower and a higher whole code"
    }
    set low [gate_delay $data $lowest_stop]
    set high [gate_delay $data $highest_stop]
    set move [expr {$high - $low - $period * round(($high - $low) / $period)}]
    if {$move <= 0} {
        error [format "model: the gate's delay falls by %.3g ps from code %d to code %d" \
            [expr {-1e12 * $move}] $lowest $highest]
    }
    return [dict create delay [expr {$move / double($highest - $lowest)}] lowest $low highest $high]
}

# Mean channel conductance over the last three lo periods of a gate waveform
proc model::mean_conductance {time gate period switch vcm ut} {
    set stop [lindex $time end]
    set start [expr {$stop - 3.0 * $period}]
    set sum 0.0
    set count 0
    foreach t $time level $gate {
        if {$t >= $start} {
            set sum [expr {$sum + [conductance [dict get $switch beta] [dict get $switch vt0] \
                [dict get $switch n] [dict get $switch m] $level $vcm $ut]}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# The model's own gate over five lo periods, as its equations make it from the
# fixture's trapezoid at the port: a step at vth through one time constant
proc model::gate_wave {drive vhigh emf edge period port_share {vstep 0.01}} {
    set step 0.1e-12
    set amplitude [expr {$emf / 2.0 * $port_share}]
    set vlow [dict get $drive vlow]
    set vth [dict get $drive vth]
    set decay [expr {exp(-$step / [dict get $drive tau])}]
    set level $vlow
    set time {}
    set gate {}
    set count [expr {int(round(5.0 * $period / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {fmod($t, $period)}]
        if {$phase < $edge} {
            set port [expr {$amplitude * (2.0 * $phase / $edge - 1.0)}]
        } elseif {$phase < $period / 2.0} {
            set port $amplitude
        } elseif {$phase < $period / 2.0 + $edge} {
            set port [expr {$amplitude * (1.0 - 2.0 * ($phase - $period / 2.0) / $edge)}]
        } else {
            set port [expr {-$amplitude}]
        }
        set target [expr {$vlow + ($vhigh - $vlow) * (1.0 + tanh(($port - $vth) / (2.0 * $vstep))) / 2.0}]
        set level [expr {$target + ($level - $target) * $decay}]
        lappend time $t
        lappend gate $level
    }
    return [list $time $gate]
}

# Gate high level of the model that gives its switches the same mean
# conductance over an lo period as the driver's own gate does. The driver's
# gate overshoots the supply after each rising edge, which its median misses.
proc model::drive {data drive switch vcm temp port_share} {
    variable boltzmann
    variable charge
    set ut [expr {$boltzmann * ($temp + 273.15) / $charge}]
    set flo [lindex [wave::column $data v(flo_hz)] 0]
    set emf [lindex [wave::column $data v(lo_emf_v)] 0]
    set edge [lindex [wave::column $data v(lo_edge_s)] 0]
    set period [expr {1.0 / $flo}]
    set target [mean_conductance [wave::column $data time] [wave::column $data v(gate)] $period $switch $vcm $ut]

    set low [dict get $drive vhigh]
    set high $low
    set lower_bound [expr {[dict get $drive vlow] + 0.5 * ($low - [dict get $drive vlow])}]
    foreach bound {low high} direction {-1 1} {
        for {set tries 0} {1} {incr tries} {
            set mean [mean_conductance {*}[gate_wave $drive [set $bound] $emf $edge $period $port_share] $period $switch $vcm $ut]
            if {$direction * ($mean - $target) >= 0} {
                break
            }
            if {$tries >= 20} {
                error "model: no gate level gives the driver's mean conductance [format %.4g $target] S"
            }
            set $bound [expr {[set $bound] + $direction * 0.05}]
        }
    }
    if {$low < $lower_bound} {
        error "model: the gate level for the driver's mean conductance is below half the swing"
    }
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        set middle [expr {($low + $high) / 2.0}]
        set mean [mean_conductance {*}[gate_wave $drive $middle $emf $edge $period $port_share] $period $switch $vcm $ut]
        if {$mean < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create vhigh [expr {($low + $high) / 2.0}] conductance $target]
}

# Amplitudes in dB re 1 V of the lower tone and of the lower and upper
# third-order products at baseband, over one period of the spacing from start
proc model::products {time values fif spacing start} {
    set levels {}
    foreach f [list $fif [expr {$fif + $spacing}] [expr {$fif - $spacing}] [expr {$fif + 2.0 * $spacing}]] {
        if {$f <= 0} {
            error "model: product at $f Hz"
        }
        lassign [dft::bin $time $values $f $start [expr {round($f / $spacing)}]] amplitude
        if {$amplitude <= 0} {
            error "model: no signal at $f Hz"
        }
        lappend levels [expr {20.0 * log10($amplitude)}]
    }
    lassign $levels lower upper im3_lower im3_upper
    return [dict create fundamental $lower upper $upper im3 $im3_lower im3_upper $im3_upper]
}

# Conversion gain in dB against e/2 of one tone at the difference of the
# record's rf and lo, over the last whole period of that difference
proc model::tone_gain {data} {
    set time [wave::column $data time]
    set emf [lindex [wave::column $data v(emf_v)] 0]
    set fif [expr {[lindex [wave::column $data v(frf_hz)] 0] - [lindex [wave::column $data v(flo_hz)] 0]}]
    if {$fif <= 0} {
        error "model: the tone lies $fif Hz from the lo, not above it"
    }
    if {!($emf > 0)} {
        error "model: source emf $emf V"
    }
    lassign [dft::bin $time [wave::column $data vi] $fif [expr {[lindex $time end] - 1.0 / $fif}] 1] amplitude
    if {$amplitude <= 0} {
        error "model: no signal at $fif Hz"
    }
    return [expr {20.0 * log10(2.0 * $amplitude / $emf)}]
}

# Input intercept from fundamental and third-order output levels against input
# power. The fitted slopes must be 1 and 3 within the tolerances, then each line
# is refitted with its own slope and the two meet at the intercept.
proc model::intercept {powers fundamentals products} {
    variable slope_tolerance
    if {[llength $powers] < 3 || [llength $fundamentals] != [llength $powers] || [llength $products] != [llength $powers]} {
        error "model: intercept needs at least 3 points of each"
    }
    lassign [line $powers $fundamentals] offset slope
    lassign [line $powers $products] offset3 slope3
    lassign $slope_tolerance tolerance tolerance3
    if {abs($slope - 1.0) > $tolerance || abs($slope3 - 3.0) > $tolerance3} {
        error [format "model: slopes %.2f and %.2f are not 1:3" $slope $slope3]
    }
    set first {}
    set third {}
    foreach power $powers fundamental $fundamentals product $products {
        lappend first [expr {$fundamental - $power}]
        lappend third [expr {$product - 3.0 * $power}]
    }
    return [dict create iip3 [expr {([mean $first] - [mean $third]) / 2.0}] slope $slope slope3 $slope3]
}
