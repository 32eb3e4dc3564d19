package require tcltest
namespace import ::tcltest::*

# A test that fails stays in with the knownMiss constraint. It is skipped by
# default, listed by name and counted, so it does not fail CI.
testConstraint knownMiss 0

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file *.test -singleproc 1 -verbose {body error skip}

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    set ::results [list $numTests(Passed) $numTests(Failed)]
    set ::misses 0
    if {[info exists skippedBecause(knownMiss)]} {
        set ::misses $skippedBecause(knownMiss)
    }
}

# a test file that stops before its own summary counts as one failure
set trouble [runAllTests]
lassign $results passed failed
if {$trouble && $failed == 0} {
    set failed 1
}
puts "known misses: $misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
