package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] jetcor]

configure -testdir $here -verbose e
if {[llength $argv]} {
    configure {*}$argv
}

# Every file's counts, taken as each file cleans up
set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
    incr ::skipped $numTests(Skipped)
}

# A file that stops with an error counts as a failure, which runAllTests would not do
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        lappend broken [file tail $file]
        puts "test file error: [file tail $file]: $message"
        cleanupTests
    }
}

incr failed [llength $broken]
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
