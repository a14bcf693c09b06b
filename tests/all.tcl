package require tcltest
namespace import ::tcltest::*

set ::tests_directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set failures {}

# each file's cleanup reports its own counts and then clears them
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# note the name of every failed test, for the list of misses
rename ::tcltest::test ::tcltest::RecordedTest
proc ::tcltest::test {name args} {
    variable numTests
    set before $numTests(Failed)
    uplevel 1 [list ::tcltest::RecordedTest $name {*}$args]
    if {$numTests(Failed) > $before} {
        lappend ::failures $name
    }
}

# a file that stops with an error counts as a failure
set broken 0
foreach file [lsort [glob -directory $::tests_directory *.test]] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "test file error in [file tail $file]: $message"
        incr broken
    }
}
cleanupTests

# listed misses are printed and do not fail the run
set misses {}
set channel [open [file join $::tests_directory misses]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\S+)\s} $line -> name]} {
        lappend misses $name
    }
}
close $channel
set listed [lmap name $failures {expr {$name in $misses ? $name : [continue]}}]
set unlisted [lmap name $failures {expr {$name in $misses ? [continue] : $name}}]
if {[llength $listed]} {
    puts "listed misses that failed: [join $listed {, }]"
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
set counted [expr {$failed - [llength $listed] + $broken}]
puts "$passed passed, $counted failed"
exit [expr {$counted > 0}]
