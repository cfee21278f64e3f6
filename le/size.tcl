#!/usr/bin/env tclsh
# Size a path by logical effort and print its figures as "name = value" lines;
# with -data, the delays also in ps from the corner's tau
#
# usage: tclsh le/size.tcl -gates "inv nand2 nor2" -cin 1 -cout 64
#            ?-branch B? ?-stages N? ?-data FILE -corner NAME?

lappend auto_path [file dirname [file normalize [info script]]]
package require ebtaper::le

proc fail {message} {
    puts stderr "size: $message"
    exit 1
}

proc positive {name value} {
    if {![::ebtaper::le::finite $value] || $value <= 0} {
        fail "$name must be a positive number, not '$value'"
    }
    return [expr {double($value)}]
}

set options {-gates "" -cin "" -cout "" -branch 1 -stages "" -data "" -corner ""}
if {[llength $argv] % 2} {
    fail "option [lindex $argv end] has no value"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option $key (known: [join [dict keys $options] {, }])"
    }
    dict set options $key $value
}

set gates [dict get $options -gates]
if {[llength $gates] == 0} {fail "-gates names no gate"}
foreach key {-cin -cout} {
    if {[dict get $options $key] eq ""} {fail "$key is missing"}
}
set cin [positive -cin [dict get $options -cin]]
set cout [positive -cout [dict get $options -cout]]
set branch [positive -branch [dict get $options -branch]]

set data $::ebtaper::le::reference
set file [dict get $options -data]
set corner [dict get $options -corner]
if {($file eq "") != ($corner eq "")} {
    fail "-data and -corner go together"
}
if {$file ne "" && [catch {::ebtaper::le::read_data $file $corner} data]} {
    fail $data
}
if {$file ne "" && [catch {::ebtaper::le::read_tau $file $corner} tau]} {
    fail $tau
}

set stages [dict get $options -stages]
if {$stages eq ""} {
    set stages [llength $gates]
} elseif {![string is integer -strict $stages] || $stages < [llength $gates]} {
    fail "-stages must be a whole number no smaller than the [llength $gates] gates, not '$stages'"
}

if {[catch {
    lassign [::ebtaper::le::stage_data $gates $data $stages] gs ps
    set load [expr {$cout / $cin}]
    set effort [::ebtaper::le::path_effort $gs $branch $load]
    set f [::ebtaper::le::stage_effort $effort $stages]
    set delay [::ebtaper::le::path_delay $effort $stages [::ebtaper::le::sum $ps]]
    set sizes [::ebtaper::le::sizes $gs $cout $f $branch]
    lassign [::ebtaper::le::best_stages $gates $data $branch $load] best best_delay
    lassign [::ebtaper::le::best_stages $gates $data $branch $load 1] same same_delay
} message]} {
    if {$file ne ""} {append message " (data $file, corner $corner)"}
    fail $message
}

puts [format "F = %.10g" $effort]
puts [format "f = %.10g" $f]
puts [format "D = %.10g" $delay]
set i 0
foreach size $sizes {
    puts [format "size_%d = %.10g" [incr i] $size]
}
puts "best_stages = $best"
puts [format "best_delay = %.10g" $best_delay]
puts "best_stages_same_sense = $same"
puts [format "best_delay_same_sense = %.10g" $same_delay]

# delays in ps from the corner's tau
if {$file ne ""} {
    puts [format "tau_ps = %.10g" $tau]
    foreach {name value} [list D $delay best_delay $best_delay \
            best_delay_same_sense $same_delay] {
        puts [format "%s_ps = %.10g" $name [expr {$value * $tau}]]
    }
}
