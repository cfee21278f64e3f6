#!/usr/bin/env tclsh
# Run every tests/*.test file and print one closing count
package require tcltest 2
namespace import ::tcltest::*

set dir [file dirname [file normalize [info script]]]
configure -testdir $dir -singleproc 1 -verbose e {*}$argv

# cleanupTests at the end of each file adds its counts here, in a namespace
# of their own, because test bodies run at the global level
namespace eval ::alltests {
    variable total 0
    variable failed 0
    variable skipped 0
    # a file that stops with an error counts as one failed test
    variable broken 0
}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::alltests::total $numTests(Total)
    incr ::alltests::failed $numTests(Failed)
    incr ::alltests::skipped $numTests(Skipped)
}

proc excluded {patterns name} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {return 1}
    }
    return 0
}
set files {}
foreach pattern [configure -file] {
    foreach file [glob -nocomplain -directory $dir $pattern] {
        if {![excluded [configure -notfile] [file tail $file]]} {lappend files $file}
    }
}
if {[llength $files] == 0} {
    puts "tests: no test file matches [configure -file]"
    exit 1
}

foreach file [lsort -unique $files] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "test file [file tail $file] stopped: $message"
        incr ::alltests::broken
        cleanupTests
    }
}

# a skipped test counts as failed: nothing here may be skipped
namespace eval ::alltests {
    variable bad [expr {$failed + $skipped + $broken}]
    puts "tests: [expr {$total - $failed - $skipped}] passed, $bad failed"
}
exit [expr {$::alltests::bad > 0}]
