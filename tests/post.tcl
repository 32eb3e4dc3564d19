# a bench's post run on a folder of records with its arguments, as {status output}
proc run_post {script folder args} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root bench $script] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    return [list $status $output]
}
