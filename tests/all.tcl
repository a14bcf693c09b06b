package require tcltest
namespace import ::tcltest::*

set directory [file dirname [file normalize [info script]]]
configure -testdir $directory -file *.test -singleproc 1
set passed 0
set failed 0

# the files run in this interpreter, so the last call holds the totals
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

runAllTests

# a file that stops with an error counts as a failure
foreach list {errorFiles} {
    if {[info exists ::tcltest::$list]} {
        incr failed [llength [set ::tcltest::$list]]
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
