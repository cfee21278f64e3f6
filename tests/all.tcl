#!/usr/bin/env tclsh
# Run every tests/*.test file and print one closing count
package require tcltest 2
namespace import ::tcltest::*

set dir [file dirname [file normalize [info script]]]
configure -testdir $dir -singleproc 1 -verbose e {*}$argv

# cleanupTests at the end of each file adds its counts here
set total 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::total $numTests(Total)
    incr ::failed $numTests(Failed)
    incr ::skipped $numTests(Skipped)
}

# A file that stops with an error counts as one failed test
set broken 0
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
        incr broken
        cleanupTests
    }
}

# a skipped test counts as failed: nothing here may be skipped
set bad [expr {$failed + $skipped + $broken}]
puts "tests: [expr {$total - $failed - $skipped}] passed, $bad failed"
exit [expr {$bad > 0}]
