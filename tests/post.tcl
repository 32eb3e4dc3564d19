# a bench's post run on a folder of records, as {status output}
proc run_post {script folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root bench $script] 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $saved
    return [list $status $output]
}
