package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] jetcor]

configure -testdir $here -singleproc 1 -verbose e
if {[llength $argv]} {
    configure {*}$argv
}

# The hook runs after each file and last for the whole run, whose totals stay
set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}

runAllTests

puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
