#!/usr/bin/env tclsh
# Schematic to CDL: xschem's LVS netlist with a header and no machine paths
#
# usage: tclsh tools/cdl.tcl CELL SCHEMATIC OUT.cdl

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/cdl.tcl CELL SCHEMATIC OUT.cdl"
    exit 2
}
lassign $argv cell schematic out

set rc [file normalize [file join [file dirname [info script]] .. xschemrc]]
set work [file join [file dirname $out] .. xschem $cell]
file delete -force $work
file mkdir $work [file dirname $out]

set env(PDK) ihp-sg13g2
if {[catch {
    exec xschem -n -s -q -x -r --rcfile $rc \
        --tcl {set top_subckt 1; set lvs_netlist 1; set undo_type memory} \
        -o $work -N $cell.cdl [file normalize $schematic] >& [file join $work xschem.log]
} message]} {
    puts stderr "cdl: xschem failed on $schematic: $message"
    exit 1
}

set netlist [file join $work $cell.cdl]
if {![file exists $netlist]} {
    puts stderr "cdl: xschem wrote no netlist for $schematic (see $work/xschem.log)"
    exit 1
}
set fd [open $netlist]
set lines [split [read $fd] \n]
close $fd

set body {}
foreach line $lines {
    if {[string match "\*\* sch_path:*" $line] || [string match "\*\* sym_path:*" $line]} continue
    if {[string trim $line] eq ""} continue
    lappend body $line
}
if {[lsearch -regexp $body "^\\.subckt $cell\\M"] < 0 || [lindex $body end] ne ".ends"} {
    puts stderr "cdl: the netlist of $schematic has no whole .subckt $cell"
    exit 1
}

set fd [open $out w]
puts $fd "* $cell, written by tools/cdl.tcl from $schematic with xschem; do not edit"
puts $fd [join $body \n]
close $fd
