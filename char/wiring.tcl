#!/usr/bin/env tclsh
# Wiring capacitance of the nets of an extracted block, beside what its
# cells' own extracted netlists put on the same nets
#
# usage: tclsh char/wiring.tcl BLOCK_NETLIST CDL CELL_DIR NET ...

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval ::wiring {}

# Add value to the sum under key in the dict variable name
proc ::wiring::add {name key value} {
    upvar $name sums
    if {![info exists sums] || ![dict exists $sums $key]} {dict set sums $key 0.0}
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

# A net's name without the piece that resistance extraction adds (NET__x)
proc ::wiring::net_of {node} {
    return [string tolower [regsub {__.*$} $node {}]]
}

# Capacitance on each net of a netlist in fF: net -> sum.  A capacitor
# between two pieces of one net counts once, and the total of all of them is
# returned under the key "" as well.
proc ::wiring::caps {file} {
    set caps {}
    set total 0.0
    foreach line [split [::jobs::read_file $file] \n] {
        if {![regexp -nocase {^c} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![::jobs::finite [lindex $words 3]]} {
            error "wiring: garbled capacitor in $file: $line"
        }
        set value [expr {[lindex $words 3] * 1e15}]
        set total [expr {$total + $value}]
        foreach net [lsort -unique [lmap node [lrange $words 1 2] {net_of $node}]] {
            add caps $net $value
        }
    }
    dict set caps "" $total
    return $caps
}

# Instances of the top subcircuit of a CDL file: list of {cell {port net ...}}
proc ::wiring::instances {file top} {
    set text [::jobs::read_file $file]
    set body [regexp -inline -nocase "\n\\.subckt $top \[^\n\]*\n(.*?)\n\\.ends" $text]
    if {$body eq ""} {error "wiring: no subcircuit $top in $file"}
    set result {}
    foreach line [split [lindex $body 1] \n] {
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set cell [lindex $words end]
        set ports [::jobs::ports $text $cell]
        set nets [lrange $words 1 end-1]
        if {![llength $ports] || [llength $ports] != [llength $nets]} {
            error "wiring: instance [lindex $words 0] does not match subcircuit $cell"
        }
        set pins {}
        foreach port $ports net $nets {lappend pins $port $net}
        lappend result [list $cell $pins]
    }
    return $result
}

# For each net: {block cells own}, the block's capacitance, the sum over the
# pins on it of each cell's own, and the difference
proc ::wiring::compare {netlist cdl cell_dir top nets} {
    set block [caps $netlist]
    set cells {}
    foreach instance [instances $cdl $top] {
        lassign $instance cell pins
        if {![dict exists $cells $cell]} {
            dict set cells $cell [caps [file join $cell_dir $cell.spice]]
        }
        foreach {port net} $pins {
            set net [string tolower $net]
            set port [string tolower $port]
            set own [expr {[dict exists $cells $cell $port] ? [dict get $cells $cell $port] : 0.0}]
            add inside $net $own
        }
    }
    set result {}
    foreach net $nets {
        set key [string tolower $net]
        if {![dict exists $block $key] || ![dict exists $inside $key]} {
            error "wiring: no net $net in $netlist and on the cells of $cdl"
        }
        set a [dict get $block $key]
        set b [dict get $inside $key]
        dict set result $net [list $a $b [expr {$a - $b}]]
    }
    return $result
}

proc ::wiring::main {argv} {
    if {[llength $argv] < 4} {
        error "usage: tclsh char/wiring.tcl BLOCK_NETLIST CDL CELL_DIR NET ..."
    }
    lassign $argv netlist cdl cell_dir
    set top [file rootname [file tail $netlist]]
    puts [format "%-8s %10s %10s %10s" net block_fF cells_fF own_fF]
    dict for {net values} [compare $netlist $cdl $cell_dir $top [lrange $argv 3 end]] {
        puts [format "%-8s %10.2f %10.2f %10.2f" $net {*}$values]
    }
    puts [format "total = %.2f" [dict get [caps $netlist] ""]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::wiring::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
