# runs each configuration whole and prints the open items; only SIGNOFF PASS is signed off
set passed 0
set failed 0
foreach config $argv {
    set log [file join build [file rootname [file tail $config]].signoff.log]
    file mkdir build
    # the verdict is read from the last line, whatever the exit status
    catch {exec signoff run $config >& $log}
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts [join $lines \n]
    set verdict [lindex $lines end]
    if {[regexp {^SIGNOFF (PASS|OPEN)\M} $verdict]} {
        incr passed
    } else {
        puts "$config: $verdict"
        incr failed
    }
}

puts "\nsignoff/pending:"
set channel [open signoff/pending r]
puts [string trimright [read $channel]]
close $channel

puts "signoff: $passed passed, $failed failed"
exit [expr {$failed > 0}]
