package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts datasheet.tcl]
set folder [makeDirectory datasheet_run]

proc case {name} {
    return [file join $::cases $name]
}

set extracted {lna_core.spice mixer_quad.spice lna_bias.schematic.spice lo_amp.schematic.spice}

# configurations name their includes from the project root, as make runs the script
proc at_root {body} {
    set here [pwd]
    cd $::root
    set status [catch {uplevel 1 $body} result]
    cd $here
    return -code $status $result
}

proc rows_of {values {pending datasheet_pending} {netlists ""}} {
    if {$netlists eq ""} {
        set netlists $::extracted
    }
    at_root {
        datasheet::rows [case $values] tests/cases/datasheet_spec.toml [case $pending] $netlists "run of today"
    }
}

proc row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return [list [dict get $row min] [dict get $row typ] [dict get $row max] \
                [dict get $row conditions] [dict get $row limit] [dict get $row source]]
        }
    }
    return none
}

test datasheet-1.1 {gain: typical is tt at the middle band point} -body {
    row [rows_of datasheet_values.csv] gain_i
} -result {12 15 18 {every corner, 5.15, 5.25 and 5.35 GHz} {at least 5} {extracted core, run of today}}

test datasheet-1.2 {s11 keeps its sign} -body {
    row [rows_of datasheet_values.csv] s11
} -result {-13.1 -11.7 -10.4 {every corner} {at most -7} {extracted core, run of today}}

test datasheet-1.3 {mismatch samples: typical is the median} -body {
    row [rows_of datasheet_values.csv] lo_leakage
} -result {-107 -99 -94 {tt, 5 mismatch samples} {at most -50} {extracted core, run of today}}

test datasheet-1.14 {an lo drive condition is read and shown} -body {
    list [datasheet::where "ss_cold frf=5.25e9 lo_emf=0.633" {tt ss_cold}] \
        [datasheet::summary {{"tt frf=5.25e9 lo_emf=0.633" 15.0} {"ss_cold frf=5.25e9 lo_emf=0.633" 18.0}} {tt ss_cold}]
} -result {{ss_cold 5.25e9 {} 0.633 {}} {15.0 15.0 18.0 {every corner, 5.25 GHz, LO EMF 0.633 V}}}
test datasheet-1.16 {a temperature and a gain mode are read and shown} -body {
    list [datasheet::where "ff_cold temp=85.0" {tt ff_cold}] \
        [datasheet::summary {{"ss_cold gain_low=1.0" -12.0} {"tt gain_low=1.0" -14.0}} {tt ss_cold}]
} -result {{ff_cold {} {} {} {{85 C}}} {-14.0 -14.0 -12.0 {every corner, low gain}}}
test datasheet-1.17 {a garbled temperature fails} -body {
    datasheet::where "ff_cold temp=hot" {ff_cold}
} -returnCodes error -match glob -result {cannot read*}
test datasheet-1.15 {a garbled lo drive fails} -body {
    datasheet::where "tt lo_emf=weak" {tt}
} -returnCodes error -match glob -result {cannot read*}

test datasheet-1.4 {an own row after the included rows, with both limits} -body {
    lmap row [rows_of datasheet_values.csv] {dict get $row name}
} -result {gain_i s11 lo_leakage iip3 vcm_level}

test datasheet-1.5 {a pending row without values is not measured} -body {
    row [rows_of datasheet_values.csv] iip3
} -result {{not measured} {not measured} {not measured} {} {at least -12} {model, not in the run of today (pending)}}

test datasheet-1.6 {a missing row that is not pending fails} -body {
    rows_of datasheet_values_short.csv
} -returnCodes error -match glob -result {*has no row s11*does not list datasheet_spec:spec:s11*}

test datasheet-1.7 {a missing values file fails} -body {
    rows_of no_such_values.csv
} -returnCodes error -match glob -result {*cannot read*}

test datasheet-1.8 {a garbled value fails} -body {
    rows_of datasheet_values_garbled.csv
} -returnCodes error -match glob -result {*line 12: s11 has no number*}

test datasheet-1.9 {a row that the configuration does not list fails} -body {
    rows_of datasheet_values_extra.csv
} -returnCodes error -match glob -result {*holds row nf_dsb*}

test datasheet-1.10 {a unit that differs from the configuration fails} -body {
    rows_of datasheet_values_unit.csv
} -returnCodes error -match glob -result {*vcm_level is in 'mV'*}

test datasheet-1.11 {values on the schematic from an all-extracted run fail} -body {
    rows_of datasheet_values.csv datasheet_pending {lna_core.spice mixer_quad.spice}
} -returnCodes error -match glob -result {*every netlist of the run is extracted*}

test datasheet-1.12 {a run of schematics only says so} -body {
    lindex [row [rows_of datasheet_values.csv datasheet_pending {lna_core.schematic.spice lo_amp.schematic.spice}] s11] 5
} -result {schematic, run of today}

test datasheet-1.13 {an empty values file fails} -body {
    rows_of empty.txt
} -returnCodes error -match glob -result {*header row,where,value,unit,netlist*}

test datasheet-1.18 {an array over several lines is one value, its strings' brackets and commas kept} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"a\"\nlist = \[\n    \"one, \[x\]\",\n    # a comment inside\n    \"two\",\n\]\nmin = 3\n" array.toml]
    set table [lindex [datasheet::tables $path spec] 0]
    list [dict get $table name] [dict get $table list] [dict get $table min]
} -result {a {["one, [x]","two",]} 3}
test datasheet-1.19 {an array left open fails} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"a\"\nlist = \[\n    \"one\",\nmin = 3\n" open.toml]
    datasheet::tables $path spec
} -returnCodes error -match glob -result {*array not closed*}

test datasheet-2.1 {the table replaces the marked block only, and again gives the same text} -body {
    set doc [file join $::folder doc.rst]
    file copy -force [case datasheet_doc.rst] $doc
    set rows [rows_of datasheet_values.csv]
    set text [datasheet::table_text $rows values.csv $::extracted "run of today"]
    datasheet::replace $doc $datasheet::table_begin $datasheet::table_end $text
    set first [wave::text $doc]
    datasheet::replace $doc $datasheet::table_begin $datasheet::table_end $text
    list [expr {$first eq [wave::text $doc]}] [regexp {Text before the table\.\n\n\.\. generated} $first] \
        [regexp {end of the generated table\n\nText after the table\.} $first] [string match "*old table*" $first] \
        [regexp {\* - Conversion gain, I\n     - every corner, 5.15, 5.25 and 5.35 GHz\n     - at least 5\n     - 12\n     - 15\n     - 18\n     - dB\n} $first]
} -result {1 1 1 0 1}

test datasheet-2.2 {a document without the markers fails} -body {
    datasheet::replace [case crossings_unmarked.rst] $datasheet::table_begin $datasheet::table_end text
} -returnCodes error -match glob -result {*must hold*}

test datasheet-3.1 {noise: sidebands averaged as factors, not in dB} -body {
    datasheet::noise_points [case datasheet_noise.log]
} -result {{0.1 6.0206} {1 3.9794} {20 3.0103}}

test datasheet-3.2 {noise: a missing sideband fails} -body {
    datasheet::noise_points [case datasheet_noise_one_side.log]
} -returnCodes error -match glob -result {*no upper sideband at 20 MHz*}

test datasheet-3.3 {noise: a garbled line fails} -body {
    datasheet::noise_points [case datasheet_noise_garbled.log]
} -returnCodes error -match glob -result {*cannot read 'noise point 1 MHz*}

test datasheet-3.4 {noise: a log without points fails} -body {
    datasheet::noise_points [case datasheet_compression.log]
} -returnCodes error -match glob -result {*holds no noise point*}

test datasheet-4.1 {s11 against 100 ohm} -body {
    datasheet::s11_points [case datasheet_match.txt]
} -result {{5.1500 -9.542} {5.2500 -300.000} {5.3500 -6.990}}

test datasheet-4.2 {s11 needs the impedance columns} -body {
    datasheet::s11_points [case tran.txt]
} -returnCodes error -match glob -result {*has no column*}

test datasheet-5.1 {compression: output for e/2 across a matched input} -body {
    lindex [datasheet::compression_points [case datasheet_compression.log]] 0
} -result {-40.00 10.00 -36.990}

test datasheet-5.2 {compression: the 1 dB point of the steps} -body {
    format %.3f [datasheet::p1db [datasheet::compression_points [case datasheet_compression.log]]]
} -result -16.667

test datasheet-5.3 {compression: a missing step fails} -body {
    datasheet::compression_points [case datasheet_compression_gap.log]
} -returnCodes error -match glob -result {*step 2 where step 1 was due*}

test datasheet-5.4 {compression: too few steps fail} -body {
    datasheet::compression_points [case datasheet_noise.log]
} -returnCodes error -match glob -result {*0 compression steps*}

test datasheet-6.1 {two-tone: lines of slope one and three meet at the intercept} -body {
    datasheet::intercept_lines [datasheet::two_tone_points [case datasheet_two_tone.txt]] -10
} -result {{-40.0 -30.000 -90.000} {-10 0.000 0.000}}

test datasheet-6.2 {two-tone: swapped columns fail} -body {
    datasheet::two_tone_points [case datasheet_two_tone_swapped.txt]
} -returnCodes error -match glob -result {*header pin_dbm fundamental_dbv im3_dbv*}

test datasheet-6.3 {two-tone: a missing file fails} -body {
    datasheet::two_tone_points [case no_two_tone.txt]
} -returnCodes error -match glob -result {*cannot read*}

test datasheet-6.4 {two-tone: an intercept below the sweep fails} -body {
    datasheet::intercept_lines [datasheet::two_tone_points [case datasheet_two_tone.txt]] -45
} -returnCodes error -match glob -result {*below the lowest input power*}

test datasheet-7.1 {gain series by corner and rising frequency, in GHz, I before Q} -body {
    datasheet::gain [case datasheet_gain.csv] {tt ss_hot ff_cold}
} -result {{tt {{5.1500 14.4 14.5} {5.3500 14.2 14.1}}} {ff_cold {{5.1500 12.3 12.4} {5.3500 12.1 12.0}}}}

test datasheet-7.2 {gain needs both outputs} -body {
    datasheet::gain [case datasheet_values.csv] {tt ss_hot ff_cold}
} -returnCodes error -match glob -result {*has no gain_q*}

test datasheet-8.1 {run folders by corner, underscores in corner names} -setup {
    set records [makeDirectory datasheet_runs]
    foreach name {tt_frf_5.25 ff_cold_frf_5.25 ss_hot_frf_5.25} {
        file mkdir [file join $records $name]
    }
} -body {
    lmap run [datasheet::runs $records {tt ss_cold ss_hot ff_cold}] {lindex $run 0}
} -cleanup {
    removeDirectory datasheet_runs
} -result {tt ss_hot ff_cold}

test datasheet-8.2 {a run folder at an unknown corner fails} -setup {
    set records [makeDirectory datasheet_runs]
    file mkdir [file join $records sf_hot]
} -body {
    datasheet::runs $records {tt ss_hot}
} -cleanup {
    removeDirectory datasheet_runs
} -returnCodes error -match glob -result {*at no corner*}

test datasheet-8.3 {a missing bench is named} -body {
    at_root {datasheet::bench tests/cases/datasheet_spec.toml model}
} -returnCodes error -match glob -result {*has no bench named model yet*}

test datasheet-8.4 {a bench that exists passes} -body {
    at_root {datasheet::bench tests/cases/datasheet_spec.toml conversion}
} -result {}

proc sweep {records bench commit files runs} {
    set folder [file join $records $bench]
    file mkdir $folder
    foreach run $runs {
        file mkdir [file join $folder $run]
    }
    datasheet::write [file join $folder run.txt] "2026-12-24 07:30 UTC\n$commit\n"
    datasheet::write [file join $folder netlists.txt] [join $files \n]
    file copy -force [case datasheet_gain.csv] [file join $folder values.csv]
}

test datasheet-9.1 {a caption names the run, its corners in order and its netlists} -setup {
    set records [makeDirectory datasheet_records]
    sweep $records conversion 60a26fd-dirty $::extracted {tt_frf_5.15 tt_frf_5.35 ff_cold_frf_5.15}
} -body {
    at_root {datasheet::caption_text gain $records}
} -cleanup {
    removeDirectory datasheet_records
} -result {.. |gain run| replace:: ``signoff sim`` of the conversion bench at tt and ff_cold, finished 2026-12-24 07:30 UTC at commit 60a26fd with uncommitted changes, with lna_core and mixer_quad extracted and lna_bias and lo_amp from their schematics (``make datasheet``)}

test datasheet-9.2 {a caption replaces its own line and adds a new one} -setup {
    set records [makeDirectory datasheet_records]
    sweep $records conversion 60a26fd $::extracted {tt_frf_5.15}
    sweep $records match 60a26fd $::extracted {ss_hot}
    set doc [file join $::folder captions.rst]
    file copy -force [case datasheet_doc.rst] $doc
} -body {
    at_root {
        datasheet::caption $doc gain $records
        datasheet::caption $doc s11 $records
        datasheet::caption $doc gain $records
    }
    set text [wave::text $doc]
    list [regexp -all -inline -line {^\.\. \|\S+ run\|} $text] [string match "*an old run*" $text]
} -cleanup {
    removeDirectory datasheet_records
} -result {{{.. |gain run|} {.. |s11 run|}} 0}

test datasheet-9.3 {a sweep without its stamp fails} -setup {
    set records [makeDirectory datasheet_records]
    sweep $records conversion 60a26fd $::extracted {tt_frf_5.15}
    file delete [file join $records conversion run.txt]
} -body {
    at_root {datasheet::caption_text gain $records}
} -cleanup {
    removeDirectory datasheet_records
} -returnCodes error -match glob -result {*cannot read*run.txt*}

# A held noise run as the noise deck writes it: G_c = 4 at a 20 MHz IF, 150 ohm
# switches at 27 C, F_rf = 2 below the LO and 1.5 above it.
proc write_noise_run {folder} {
    set pi [expr {acos(-1)}]
    set flo 5.245e9
    set channel [open [file join $folder noise_gain.txt] w]
    puts $channel "time vi v(emf_v) v(ftone_hz) v(flo_hz)"
    for {set n 0} {$n <= 16000} {incr n} {
        set t [expr {$n * 5e-12}]
        puts $channel [format "%.6e %.9e 0.02 5.265e9 %g" $t [expr {0.04 * cos(2 * $pi * 20e6 * $t)}] $flo]
    }
    close $channel

    datasheet::write [file join $folder noise_hold.txt] [join {
        "v(vdd) = 1.2" "v(xfe.gate0) = 1.2" "v(xfe.gate90) = 1.2" "v(xfe.gate180) = 0" "v(xfe.gate270) = 0"
        "ron_p = 150" "ron_n = 150"
    } \n]

    set source [expr {4.0 * $noise::boltzmann * $noise::t0 * 50.0 * 100.0}]
    set text "noise at the quad input\n"
    foreach offset {-20e6 -10e6 -5e6 -1e6 1e6 5e6 10e6 20e6 -1e5 1e5} {
        set f_rf [expr {$offset < 0 ? 2.0 : 1.5}]
        set device [expr {($f_rf - 1.0) * 2.0 * $source}]
        set switch [expr {3.0 * $source}]
        set total [expr {2.0 * $source + $device + $switch}]
        append text "point [expr {$flo + $offset}]\n"
        append text "inoise_spectrum = [expr {sqrt($total) / 10.0}]\n"
        append text "onoise_spectrum = [expr {sqrt($total)}]\n"
        append text "onoise_rsp = [expr {sqrt($source)}]\nonoise_rsn = [expr {sqrt($source)}]\n"
        append text "onoise_n.xfe.xlna.m1 = [expr {sqrt($device)}]\n"
        append text "onoise_n.xfe.xquad_i.m1 = [expr {sqrt($switch)}]\n"
    }
    datasheet::write [file join $folder noise_devices.txt] $text
}

test datasheet-10.1 {the noise post's lines at each IF read back as the DSB estimate} -setup {
    set run [makeDirectory datasheet_noise_run]
    write_noise_run $run
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_TEMP) 27
} -body {
    set status [catch {exec tclsh [file join $::root bench noise.tcl] 2>@1} output]
    datasheet::write [file join $run post.log] $output
    list $status [regexp -line {^nf_dsb_db = 4.0604\d*$} $output] [datasheet::noise_points [file join $run post.log]]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
    removeDirectory datasheet_noise_run
} -result {0 1 {{0.1 4.0605} {1 4.0605} {5 4.0605} {10 4.0605} {20 4.0605}}}

cleanupTests
