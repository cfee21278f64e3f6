#!/usr/bin/env tclsh
# Verilog models of the logic cells, with specify delays from the typical
# Liberty
#
# usage: tclsh char/verilog.tcl LIB OUTDIR

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval ::verilog {
    # table entry of each specify delay: slew and load index, from 0
    variable entry {2 2}
    variable primitives {inv not nand2 nand nor2 nor}
}

proc ::verilog::read_file {file} {
    if {[catch {::jobs::read_file $file} text]} {error "verilog: $text"}
    return $text
}

# Cells of a Liberty file written by char/liberty.tcl: dict cell ->
# {footprint F inputs {A B} delays {A {rise fall} ...} slews S loads L}
proc ::verilog::cells {text} {
    variable entry
    lassign $entry i j
    set result {}
    foreach block [lrange [split [string map {"\n  cell (" \x01} $text] \x01] 1 end] {
        if {![regexp {^(\w+)\)} $block -> cell]} {error "verilog: unparsed cell group"}
        if {![regexp {cell_footprint : "(\w+)";} $block -> footprint]} continue
        set inputs {}
        foreach {- pin} [regexp -all -inline {pin \((\w+)\) \{\s+direction : input;} $block] {
            lappend inputs $pin
        }
        set delays {}
        foreach timing [lrange [split [string map {"timing () \{" \x02} $block] \x02] 1 end] {
            if {![regexp {related_pin : "(\w+)";} $timing -> pin]} {
                error "verilog: $cell: a timing group has no related pin"
            }
            set pair {}
            foreach table {cell_rise cell_fall} {
                set start [string first "$table (" $timing]
                if {$start < 0 || ![regexp {index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);} \
                        [string range $timing $start end] -> slews loads values]} {
                    error "verilog: $cell: no $table table for $pin"
                }
                set rows [regexp -all -inline {"[^"]*"} $values]
                set value [string trim [lindex [split [string trim [lindex $rows $i] \"] ,] $j]]
                if {![::jobs::finite $value] || $value <= 0} {
                    error "verilog: $cell: $table of $pin at entry $i $j is '$value'"
                }
                lappend pair $value
            }
            dict set delays $pin $pair
        }
        foreach pin $inputs {
            if {![dict exists $delays $pin]} {error "verilog: $cell: no timing for $pin"}
        }
        dict set result $cell [dict create footprint $footprint inputs $inputs \
            delays $delays slew [lindex [split $slews ,] $i] load [lindex [split $loads ,] $j]]
    }
    return $result
}

proc ::verilog::module {cell info lib} {
    variable primitives
    set footprint [dict get $info footprint]
    if {![dict exists $primitives $footprint]} {
        error "verilog: $cell: no primitive for footprint $footprint"
    }
    set inputs [dict get $info inputs]
    set slew [string trim [dict get $info slew]]
    set load [string trim [dict get $info load]]
    set lines [list \
        "// $cell, written by char/verilog.tcl from [file tail $lib]; do not edit" \
        "// Specify delays are cell_rise and cell_fall at input slew $slew ns and load $load pF." \
        "`timescale 1ns/1ps" "`celldefine" \
        "module $cell (Y, [join $inputs {, }]);" \
        "  output Y;"]
    foreach pin $inputs {lappend lines "  input $pin;"}
    lappend lines "" "  [dict get $primitives $footprint] (Y, [join $inputs {, }]);" "" "  specify"
    foreach pin $inputs {
        lassign [dict get $info delays $pin] rise fall
        lappend lines "    ($pin => Y) = ($rise, $fall);"
    }
    lappend lines "  endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "verilog.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/verilog.tcl LIB OUTDIR"
        exit 2
    }
    lassign $argv lib outdir
    if {[catch {
        set cells [::verilog::cells [::verilog::read_file $lib]]
        if {[dict size $cells] == 0} {error "verilog: no logic cell in $lib"}
        file mkdir $outdir
        dict for {cell info} $cells {
            set fd [open [file join $outdir $cell.v] w]
            puts $fd [::verilog::module $cell $info $lib]
            close $fd
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
