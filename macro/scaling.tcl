#!/usr/bin/env tclsh
# Bench of how the tiler's time and the bank's DRC and LVS times grow with
# the number of slices.  Each bank is tiled, its schematic and CDL written,
# and the sign-off's drc and lvs run on it alone, in build/scaling; each
# step is timed once and the table printed.  It needs a built library
# (make) and takes minutes for the largest bank.
#
# usage: tclsh macro/scaling.tcl ?N...?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root macro tile.tcl]
cd $root
set counts [expr {[llength $argv] ? $argv : {4 16 64}}]
set out [file join $root build scaling]
file delete -force $out
::tile::parts $root $out

# wall-clock seconds of a command run from the project root
proc timed {args} {
    set start [clock milliseconds]
    if {[catch {exec {*}$args 2>@1} message]} {error "scaling: [lrange $args 0 2] failed: $message"}
    return [list [expr {([clock milliseconds] - $start) / 1000.0}] $message]
}

set rows {}
foreach count $counts {
    set name ebtaper_bank$count
    lassign [timed tclsh tools/layout.tcl $name macro/tiler.tcl $out $count] tile
    ::tile::netlist $root $out $name $count

    set config [file join $out $name.toml]
    set fd [open $config w]
    puts $fd [join [list "include = \"signoff/ebtaper.limits.toml\"" "name = \"$name\"" "" \
        {[[corner]]} {name = "typ_3p30V_25C"} {[[corner]]} {name = "slow_3p00V_25C"} "" \
        {[[cell]]} "name = \"$name\"" "row = false" \
        "layout = \"build/scaling/gds/$name.gds\"" "schematic = \"build/scaling/cdl/$name.cdl\"" \
        "lef = \[\"build/scaling/lef/$name.lef\"\]"] \n]
    close $fd
    set times [list $count $tile]
    foreach check {drc lvs} {
        lassign [timed signoff run $config --only $check] seconds text
        if {![regexp -line "^PASS  $check " $text]} {error "scaling: $check of $name did not pass:\n$text"}
        lappend times $seconds
    }
    lappend rows $times
}

puts [format "%6s %10s %10s %10s" slices "tiler (s)" "drc (s)" "lvs (s)"]
foreach row $rows {
    puts [format "%6d %10.1f %10.1f %10.1f" {*}$row]
}
