#!/usr/bin/env tclsh
# The xschem schematic of a bank of N slices: slice k on bit k of every bus
#
# usage: tclsh macro/schematic.tcl NAME N OUT.sch

source [file join [file dirname [file normalize [info script]]] .. slice sizing.tcl]

namespace eval ::bank {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable symbol slice/ebtaper_slice.sym
    variable inputs {D OE GATE RESET_B}
    variable outputs {PGATE NGATE}
    variable supplies {VDD VSS}
}

proc ::bank::schematic {name count} {
    variable root
    variable symbol
    variable inputs
    variable outputs
    variable supplies
    if {![string is integer -strict $count] || $count < 1} {
        error "bank: give the number of slices, a whole number of at least 1"
    }
    set pins [::sizing::symbol_pins [file join $root $symbol]]
    foreach pin [concat $inputs $outputs $supplies] {
        if {![dict exists $pins $pin]} {error "bank: $symbol has no pin $pin"}
    }

    set lines [list "v \{xschem version=3.4.8RC file_version=1.2\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
    lappend lines "T \{$name, written by macro/schematic.tcl for $count slices; do not edit\} 0 -400 0 0 0.4 0.4 \{\}"

    # ports, bit 0 first
    set k 0
    set y -300
    foreach {kind names} [list ipin.sym $inputs opin.sym $outputs] {
        foreach pin $names {
            for {set bit 0} {$bit < $count} {incr bit} {
                lappend lines "C \{$kind\} -400 $y 0 0 \{name=p[incr k] lab=$pin\[$bit\]\}"
                incr y 20
            }
        }
    }
    foreach pin $supplies {
        lappend lines "C \{iopin.sym\} -400 $y 0 0 \{name=p[incr k] lab=$pin\}"
        incr y 20
    }

    # one slice a bit, each pin labelled with its net
    set labels 0
    for {set bit 0} {$bit < $count} {incr bit} {
        set x [expr {200 * $bit}]
        lappend lines "C \{$symbol\} $x 0 0 0 \{name=xslice$bit\}"
        dict for {pin at} $pins {
            lassign $at px py
            set net [expr {$pin in $supplies ? $pin : "$pin\[$bit\]"}]
            set flip [expr {$px > 0 ? 1 : 0}]
            lappend lines "C \{lab_pin.sym\} [::sizing::coordinate [expr {$x + $px}]]\
                [::sizing::coordinate $py] 0 $flip \{name=l[incr labels] lab=$net\}"
        }
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh macro/schematic.tcl NAME N OUT.sch"
        exit 2
    }
    lassign $argv name count out
    if {[catch {
        set text [::bank::schematic $name $count]
        file mkdir [file dirname $out]
        set fd [open $out w]
        puts -nonewline $fd $text
        close $fd
    } message]} {
        puts stderr $message
        exit 1
    }
}
