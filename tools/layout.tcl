#!/usr/bin/env tclsh
# Run one Magic layout script and check that it finished
#
# Magic exits 0 even when a script fails, so the script's last act is to
# print a marker; without the marker and a fresh GDS the cell has failed.
#
# usage: tclsh tools/layout.tcl CELL SCRIPT BUILD ?ARGUMENT...?
#
# Further arguments reach the script as EBTAPER_ARGS, and the cell's name as
# EBTAPER_CELL, because Magic passes a script none of its own.

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tools/layout.tcl CELL SCRIPT BUILD ?ARGUMENT...?"
    exit 2
}
set arguments [lassign $argv cell script build]

set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set build [file normalize $build]
set gds [file join $build gds $cell.gds]
set lef [file join $build lef $cell.lef]
set log [file join $build log $cell.magic.log]
file mkdir [file dirname $log]
file delete -force $gds $lef

set env(PDK) ihp-sg13g2
set env(EBTAPER_BUILD) $build
set env(EBTAPER_CELL) $cell
set env(EBTAPER_ARGS) [join $arguments]
set status [catch {
    exec magic -dnull -noconsole -rcfile $rc [file normalize $script] \
        < /dev/null >& $log
} message]

set fd [open $log]
set text [read $fd]
close $fd

set fault ""
if {$status && ![string match "*EBTAPER LAYOUT DONE*" $text]} {
    set fault "magic failed: $message"
} elseif {![regexp -line "^EBTAPER LAYOUT DONE $cell\$" $text]} {
    set fault "no completion marker"
} elseif {![file exists $gds] || [file size $gds] == 0} {
    set fault "no GDS written"
} elseif {![file exists $lef]} {
    set fault "no LEF written"
}
if {$fault ne ""} {
    puts stderr "layout: $cell: $fault; end of $log:"
    puts stderr [join [lrange [split [string trim $text] \n] end-9 end] \n]
    exit 1
}

# generator line at the head of the LEF
set fd [open $lef]
set abstract [read $fd]
close $fd
set fd [open $lef w]
puts $fd "# $cell, written by Magic lef write from $script through tools/layout.tcl; do not edit"
puts -nonewline $fd $abstract
close $fd
