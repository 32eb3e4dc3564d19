source [file join [file dirname [info script]] common.tcl]
source [file join $root meas deck.tcl]
source [file join $root meas model.tcl]

proc transistors {name outputs {overrides {}} {target ""}} {
    if {$target eq ""} {
        set target $name
    }
    set deck [deck::write [run_file $target.sp] [file join $::root bench model $name.sp] \
        [setting SIGNOFF_HEADER] [setting SIGNOFF_NETLIST] $overrides]
    simulate $deck $outputs
}

# A deck run once more under another name, with its records renamed to match.
# Run it ahead of the deck's own run, whose records have the same names.
proc variant {target name outputs overrides} {
    transistors $name $outputs $overrides $target
    set renamed {}
    foreach output $outputs {
        set path [run_file $target[string range $output [string length $name] end]]
        file rename -force [run_file $output] $path
        lappend renamed $path
    }
    return $renamed
}

# the model in place of frontend, driven by the benches' own fixture
proc model_run {name body parameters outputs {overrides {}}} {
    set card ".model frontend_model frontend"
    dict for {key value} $parameters {
        append card [format " %s=%.6g" $key $value]
    }
    set ports "vdd vss rfp rfn ibias lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn en gain_low\
        trim0 trim1 trim2 trim3 trim4 trim5"
    set prologue [list .control "pre_osdi [run_file frontend.osdi]" .endc $card \
        ".subckt frontend $ports" "nmodel $ports frontend_model" ".ends frontend"]
    # Sparse for the model: with klu, which the transistor decks ask for, its
    # compression run stopped on a time step too small within 50 ps
    set deck [deck::write [run_file $name.sp] $body [setting SIGNOFF_HEADER] "" $overrides \
        {frontend.spice} $prologue {sparse}]
    simulate $deck $outputs
    file rename -force [run_file [lindex $outputs 0]] [run_file $name.txt]
    return [run_file $name.txt]
}

# conversion gain and single-point intercept of a two-tone record
proc two_tone {path} {
    set data [wave::read $path]
    set time [wave::column $data time]
    set emf [first $data v(emf_v)]
    set fif [expr {[first $data v(frf_hz)] - [first $data v(flo_hz)]}]
    set spacing [first $data v(spacing_hz)]
    set settle [expr {[lindex $time end] - 1.0 / $spacing}]
    set levels [model::products $time [wave::column $data vi] $fif $spacing $settle]
    set reference [expr {20.0 * log10($emf / 2.0)}]
    set gain [expr {([dict get $levels fundamental] + [dict get $levels upper]) / 2.0 - $reference}]
    set rejection [expr {([dict get $levels fundamental] + [dict get $levels upper]
        - [dict get $levels im3] - [dict get $levels im3_upper]) / 2.0}]
    return [dict create gain $gain iip3 [expr {[rf::dbm $emf] + $rejection / 2.0}] levels $levels \
        im3_dbc [expr {-$rejection}]]
}

# i/q phase of a record at the lowest code, then at the highest
proc trim_phases {data} {
    set time [wave::column $data time]
    set fif [expr {[first $data v(frf_hz)] - [first $data v(flo_hz)]}]
    set phases [dict create]
    foreach end {low high} column {v(lowest_start_s) v(highest_start_s)} {
        set reading [trim::reading $time [wave::column $data vi] [wave::column $data vq] $fif [first $data $column]]
        dict set phases $end [iq::phase [dict get $reading phase_i] [dict get $reading phase_q]]
    }
    return $phases
}

main {
    set temp [setting SIGNOFF_TEMP]
    set typical [expr {[setting SIGNOFF_CORNER] eq "tt"}]
    cd [setting SIGNOFF_DIR]

    # block runs on transistors, the held-off lna also in low gain
    transistors switch {switch.txt}
    transistors lo {lo.txt}
    set held [variant lna_low lna {lna_op.txt lna_source.txt lna_tank.txt lna_quad.txt lna_bias.txt} \
        {gain_low 1 tones 0}]
    transistors lna {lna_op.txt lna_source.txt lna_tank.txt lna_quad.txt lna_bias.txt lna_tones.txt}

    set op [read_values [run_file lna_op.txt]]
    if {[value $op gates] > 0.05} {
        error "a quad gate is [value $op gates] V above vss in the held-off state"
    }
    set supply [value $op supply]
    set vcm [value $op vcm]
    set lna [model::lna [wave::read [run_file lna_source.txt]] [wave::read [run_file lna_tank.txt]] \
        [wave::read [run_file lna_quad.txt]] [wave::read [run_file lna_bias.txt]] 5.25e9]
    set cubic [model::cubic [wave::read [run_file lna_tones.txt]] $lna 10e-9]
    set low [model::lna {*}[lmap path [lrange $held 1 end] {wave::read $path}] 5.25e9]
    set rt_low [model::tank_low [dict get $lna values] [dict get $low values]]
    set switch [model::switch [wave::read [run_file switch.txt]] $supply $vcm $temp]
    set lo_data [wave::read [run_file lo.txt]]
    set centre [model::until $lo_data [first $lo_data v(centre_stop_s)]]
    set lo [model::lo $centre]
    set rlo 10e3
    set drive [model::drive $centre $lo $switch $vcm $temp [expr {$rlo / ($rlo + 50.0)}]]
    set trim [model::code_delay $lo_data $trim::lowest $trim::highest]

    # the model's trim shift is exact only while the threshold crossing stays on the
    # port's edge
    set edge [first $lo_data v(lo_edge_s)]
    set slope [expr {[first $lo_data v(lo_emf_v)] * $rlo / ($rlo + 50.0) / $edge}]
    set shift [expr {max($trim::centre - $trim::lowest, $trim::highest - $trim::centre) * [dict get $trim delay]}]
    if {$shift + abs([dict get $lo vth]) / $slope >= $edge / 2.0} {
        error [format "model: a trim shift of %.2f ps leaves the lo edge" [expr {1e12 * $shift}]]
    }

    set parameters [dict get $lna values]
    dict set parameters a3 [dict get $cubic a3]
    dict set parameters rt_low $rt_low
    dict set parameters vcm $vcm
    foreach name {beta vt0 n m} {
        dict set parameters $name [dict get $switch $name]
    }
    foreach name {vlow vth tau} {
        dict set parameters $name [dict get $lo $name]
    }
    dict set parameters vhigh [dict get $drive vhigh]
    dict set parameters code_delay [dict get $trim delay]
    dict set parameters vstep 0.01
    dict set parameters rlo $rlo
    dict set parameters rref [expr {[value $op reference] / 100e-6}]

    report lna_gm_ms [expr {1e3 * [dict get $parameters gm]}]
    report lna_a3_per_v2 [dict get $cubic a3]
    report lna_a3_angle_deg [dict get $cubic angle_deg]
    report tank_r_ohm [dict get $parameters rt]
    report tank_r_low_ohm $rt_low
    report tank_l_nh [expr {1e9 * [dict get $parameters lt]}]
    report tank_c_ff [expr {1e15 * [dict get $parameters ct]}]
    report coupling_pf [expr {1e12 * [dict get $parameters cc]}]
    report switch_ron_ohm [dict get $switch ron]
    report switch_fit_error_pct [expr {100.0 * [dict get $switch error]}]
    report lo_rise_ps [expr {1e12 * [dict get $lo rise]}]
    report lo_duty_pct [expr {100.0 * [dict get $lo duty]}]
    report lo_gate_high_v [dict get $lo vhigh]
    report model_gate_high_v [dict get $drive vhigh]
    report lo_code_delay_fs [expr {1e15 * [dict get $trim delay]}]
    set channel [open [run_file parameters.txt] w]
    dict for {key value} $parameters {
        puts $channel "$key $value"
    }
    close $channel

    # transistor references, the whole chain switching, and at tt one tone at band
    # centre in low gain over one period of its 20 mhz difference
    # The low-gain chain settles faster than the reference. Against 30 ns of settling,
    # 10 ns moved its gain at tt by 0.001 dB.
    set single {frf 5.25e9 fif 20e6 spacing 20e6 upper 0 settle 10n gain_low 1}
    if {$typical} {
        set path [variant chain_low chain {chain.txt} $single]
        set low_reference [model::tone_gain [wave::read $path]]
    }
    transistors chain {chain.txt}
    set reference [two_tone [run_file chain.txt]]

    # at tt, the i/q phase at the lowest and highest codes in one record
    if {$typical} {
        set path [variant chain_phase phase {phase.txt} {}]
        set phase_transistor [trim_phases [wave::read $path]]
    }

    # the model, compiled for this run
    set status [catch {exec openvaf [file join $root model frontend.va] -o [run_file frontend.osdi] 2>@1} message]
    if {$status || ![file exists [run_file frontend.osdi]]} {
        error "openvaf failed: $message"
    }
    set tones [file join $root bench model tones.sp]
    set model [two_tone [model_run model_chain $tones $parameters {tones.txt}]]
    if {$typical} {
        set low_model [model::tone_gain [wave::read [model_run model_low $tones $parameters {tones.txt} $single]]]
        set phase_model [trim_phases [wave::read [model_run model_phase [file join $root bench model phase.sp] \
            $parameters {phase.txt}]]]
    }

    # the model's own compression point, then tones 5 and 6 mhz above the lo
    # from 10 to 30 db below it
    set path [model_run model_compression [file join $root bench compression.sp] $parameters {compression.txt}]
    lassign [compression::record [wave::read $path]] powers gains
    set p1db [compression::p1db $powers $gains]
    set sweep [open [run_file two_tone.txt] w]
    puts $sweep "pin_dbm fundamental_dbv im3_dbv"
    set inputs {}
    set fundamentals {}
    set products {}
    foreach below {30 20 10} {
        set pin [expr {$p1db - $below}]
        set path [model_run model_sweep $tones $parameters {tones.txt} \
            [dict create frf 5.2495e9 fif 5e6 spacing 1e6 settle 30n pin_dbm $pin]]
        set levels [dict get [two_tone $path] levels]
        lappend inputs $pin
        lappend fundamentals [dict get $levels fundamental]
        lappend products [dict get $levels im3]
        puts $sweep [format "%.3f %.4f %.4f" $pin [dict get $levels fundamental] [dict get $levels im3]]
        file delete $path
    }
    close $sweep
    set intercept [model::intercept $inputs $fundamentals $products]

    report transistor_gain_db [dict get $reference gain]
    report transistor_im3_dbc [dict get $reference im3_dbc]
    report transistor_iip3_dbm [dict get $reference iip3]
    report model_gain_db [dict get $model gain]
    report model_chain_iip3_dbm [dict get $model iip3]
    report model_ip1db_dbm $p1db
    report slope_fundamental [dict get $intercept slope]
    report slope_im3 [dict get $intercept slope3]
    report iip3_dbm [dict get $intercept iip3]
    report gain_error_db [expr {abs([dict get $model gain] - [dict get $reference gain])}]
    if {$typical} {
        report gain_low_transistor_db $low_reference
        report gain_low_model_db $low_model
        report gain_low_error_db [expr {abs($low_model - $low_reference)}]
        foreach end {low high} {
            report iq_phase_${end}_transistor_deg [dict get $phase_transistor $end]
            report iq_phase_${end}_model_deg [dict get $phase_model $end]
        }
    }
}
