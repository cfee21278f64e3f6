#!/usr/bin/env tclsh
# Every port of our cells must read as a plain vector in ngspice's control
# language, where le, gt, and and the like are operators.  One deck holds a
# source and a resistor on a node for each port, prints each as v(NAME) and
# checks the value that comes back.  A bus bit such as D[0] is read there as
# an index of a vector D, so it is printed in the quoted form v("D[0]") that
# users must write too; other names with brackets are refused.
#
# usage: tclsh tools/portnames.tcl RUNDIR CDL...

source [file join [file dirname [file normalize [info script]]] .. char jobs.tcl]

namespace eval ::portnames {}

# Ports of the cell that a CDL file is named after
proc ::portnames::cdl_ports {file} {
    set cell [file rootname [file tail $file]]
    set text [::jobs::read_file $file]
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+${cell}(\\s|\$)" $text]} {
        error "$file has no .subckt line for $cell"
    }
    set ports [::jobs::ports $text $cell]
    if {[llength $ports] == 0} {error "$file: $cell has no ports"}
    foreach port $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$} $port]} {
            error "$file: port $port of $cell is neither a plain name nor a bus bit, which this check does not cover"
        }
    }
    return $ports
}

# The deck for a list of node names; node k carries k mV
proc ::portnames::deck {nodes} {
    set lines [list "* Port names as ngspice vectors"]
    set k 0
    foreach node $nodes {
        incr k
        lappend lines "v$k $node 0 [expr {$k / 1000.0}]" "r$k $node 0 1k"
    }
    lappend lines ".control" "op"
    foreach node $nodes {
        lappend lines [expr {[string match {*\[*} $node] ? "print v(\"$node\")" : "print v($node)"}]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Problems in the log: error lines, and each node whose value is missing or
# wrong
proc ::portnames::judge {nodes log} {
    set problems {}
    set values {}
    foreach line [split $log \n] {
        if {[regexp -nocase {error} $line]} {
            lappend problems "ngspice: [string trim $line]"
        } elseif {[regexp {^v\(([^()\s]+)\) = (\S+)$} $line -> node value]} {
            dict set values [string tolower $node] $value
        }
    }
    set k 0
    foreach node $nodes {
        incr k
        if {![dict exists $values $node]} {
            lappend problems "v($node) was not printed"
        } elseif {![::jobs::finite [dict get $values $node]]
                  || abs([dict get $values $node] - $k / 1000.0) > 1e-7} {
            lappend problems "v($node) reads [dict get $values $node], not [expr {$k / 1000.0}]"
        }
    }
    return $problems
}

# Node names of every port of the files, lower case and each once
proc ::portnames::nodes {files} {
    if {[llength $files] == 0} {error "no CDL given"}
    set nodes {}
    foreach file $files {
        foreach port [cdl_ports $file] {
            set node [string tolower $port]
            if {$node ni $nodes} {lappend nodes $node}
        }
    }
    return $nodes
}

proc ::portnames::main {argv} {
    if {[llength $argv] < 2} {error "usage: tclsh tools/portnames.tcl RUNDIR CDL..."}
    set files [lassign $argv dir]
    set nodes [nodes $files]
    file mkdir $dir
    set fd [open [file join $dir ports.sp] w]
    puts -nonewline $fd [deck $nodes]
    close $fd
    ::jobs::run [list $dir] ports.sp ports.log 1
    set problems [judge $nodes [::jobs::read_file [file join $dir ports.log]]]
    if {[llength $problems]} {error [join $problems \n]}
    puts "portnames: [llength $nodes] port names of [llength $files] cells read as vectors"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::portnames::main $argv} message]} {
        puts stderr "portnames: $message"
        exit 1
    }
}
