#!/usr/bin/env tclsh
# Run every tests/*.test file and print one closing count
package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 1 -verbose e {*}$argv

set total 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::total $numTests(Total)
    set ::failed $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
runAllTests

# a skipped test counts as failed: nothing here may be skipped
set bad [expr {$failed + $skipped}]
puts "tests: [expr {$total - $bad}] passed, $bad failed"
exit [expr {$bad > 0}]
