#!/usr/bin/env tclsh
# Liberty of a bank of N slices from the slice's Liberty of the same corner.
#
# Every pin of the slice becomes a bus of N bits with the slice's pin group
# as its body, so each bit has the slice's arcs, constraints, capacitance
# and energies, and the latch becomes a latch_bank of N bits.  The bank adds
# no wire of its own to a slice's signal nets (the test bank-wiring compares
# their extracted capacitance), and the slices' supply spines abut into one
# pair of bars, so no figure is characterised again.  Leakage per state is
# left out, because the bank's states are those of N slices together, and
# the cell's leakage is N times the slice's.
#
# usage: tclsh char/bank.tcl SLICE_LIB BANK N LEF OUT.lib

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval ::bank {}

# Start and end index of a group, from the first line matching pattern at
# or after start to its closing brace
proc ::bank::group {text pattern {start 0}} {
    if {![regexp -start $start -indices -line $pattern $text at]} {
        error "bank: no group matching '$pattern'"
    }
    set open [string first "\{" $text [lindex $at 0]]
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {return [list [lindex $at 0] $i]}
            }
        }
    }
    error "bank: the group matching '$pattern' is not closed"
}

# One attribute at a cell group's own level
proc ::bank::attribute {text name} {
    if {![regexp -line "^    $name : (\[^;\]+);" $text -> value]} {
        error "bank: the slice has no $name"
    }
    return [string trim $value]
}

proc ::bank::library {slice_text name count size corner} {
    if {![string is integer -strict $count] || $count < 1} {
        error "bank: $name needs a count of at least 1, not '$count'"
    }
    lassign $size width height
    set top [expr {$count - 1}]

    # header and templates of the slice's library, under the bank's name
    lassign [group $slice_text {^  cell \(ebtaper_slice\) \{$}] cell_start cell_end
    set head [string range $slice_text 0 [expr {$cell_start - 1}]]
    if {![regsub -line {^library \(ebtaper_slice_(\S+)\) \{$} $head "library (${name}_\\1) \{" head]} {
        error "bank: the slice's library has no library line"
    }
    if {![regexp -line "^library \\(${name}_$corner\\) \\\{$" $head]} {
        error "bank: the slice's library is not of corner $corner"
    }
    set head [regsub {^/\*.*?\*/\n} $head \
        "/* ${name}_$corner: written by char/bank.tcl from the slice's library for $count slices; do not edit */\n"]
    set cell [string range $slice_text $cell_start $cell_end]
    set leakage [attribute $cell cell_leakage_power]

    set lines [list [string trimright $head \n] \
        "  type (bus$count) \{" "    base_type : array;" "    data_type : bit;" \
        "    bit_width : $count;" "    bit_from : $top;" "    bit_to : 0;" "    downto : true;" "  \}" \
        "  cell ($name) \{" "    area : [format %.4f [expr {$width * $height}]];" \
        "    cell_leakage_power : [format %.6g [expr {$count * $leakage}]];"]

    lassign [group $cell {^    latch \(IQ, IQN\) \{$}] from to
    set latch [string range $cell $from $to]
    lappend lines [string map [list "latch (IQ, IQN)" "latch_bank (IQ, IQN, $count)"] $latch]

    # each pin group of the slice as a bus
    set start 0
    set pins 0
    while {[regexp -start $start -indices -line {^    pin \((\w+)\) \{$} $cell at pin_at]} {
        set pin [string range $cell {*}$pin_at]
        lassign [group $cell "^    pin \\($pin\\) \\\{\$" $start] from to
        set body [string range $cell $from $to]
        regsub {^    pin \((\w+)\) \{\n} $body "    bus (\\1) \{\n      bus_type : bus$count;\n" body
        lappend lines $body
        set start [expr {$to + 1}]
        incr pins
    }
    if {$pins == 0} {error "bank: the slice has no pin"}
    lappend lines "  \}" "\}"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "bank.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh char/bank.tcl SLICE_LIB BANK N LEF OUT.lib"
        exit 2
    }
    lassign $argv slice_lib name count lef out
    if {[catch {
        if {![regexp {ebtaper_slice_(\w+)\.lib$} $slice_lib -> corner]} {
            error "bank: $slice_lib is no slice library of a corner"
        }
        if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [::jobs::read_file $lef] -> width height]} {
            error "bank: no SIZE in $lef"
        }
        set text [::bank::library [::jobs::read_file $slice_lib] $name $count [list $width $height] $corner]
        file mkdir [file dirname $out]
        set fd [open $out w]
        puts $fd $text
        close $fd
    } message]} {
        puts stderr $message
        exit 1
    }
}
