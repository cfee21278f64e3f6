#!/usr/bin/env tclsh
# Rise and fall delay of each X1 logic cell at fan-out 4, per input and corner,
# on the netlists that `signoff extract` writes.  Each cell is driven by an
# ebtaper_inv_1 from a 100 ps ramp and loaded by four ebtaper_inv_1 inputs.
#
# usage: tclsh char/balance.tcl OUTDIR

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval ::balance {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # corner: model section, supply, temperature
    variable corners {
        typ_3p30V_25C {mos_tt 3.3 25}
        slow_3p00V_25C {mos_ss 3.0 25}
    }
    # cell: inputs, and the level that lets each input through
    variable cells {
        ebtaper_inv_1 {A {}}
        ebtaper_nand2_1 {A {B vdd} B {A vdd}}
        ebtaper_nor2_1 {A {B 0} B {A 0}}
    }
    variable load 4
}

proc ::balance::measure_name {edge cell input} {
    return [string tolower "${edge}_[string map {ebtaper_ {}} $cell]_$input"]
}

proc ::balance::deck {corner netlists} {
    variable corners
    variable cells
    variable load
    lassign [dict get $corners $corner] section vdd temp
    set half [expr {$vdd / 2.0}]

    set lines [list "* X1 rise and fall at fan-out $load, $corner" \
        ".lib cornerMOShv.lib $section"]
    foreach file $netlists {lappend lines ".include $file"}
    lappend lines ".temp $temp" ".options method=gear num_threads=1" \
        "vdd vdd 0 $vdd" "vin in 0 pulse(0 $vdd 1n 100p 100p 4n 10n)"

    set k 0
    dict for {cell inputs} $cells {
        dict for {input others} $inputs {
            incr k
            lappend lines "xd$k in a$k vdd 0 ebtaper_inv_1"
            set pins [dict create $input a$k {*}$others Y y$k VDD vdd VSS 0]
            set ports [dict get $cells $cell]
            set order [concat [dict keys $ports] Y VDD VSS]
            set nodes {}
            foreach pin $order {lappend nodes [dict get $pins $pin]}
            lappend lines "xu$k $nodes $cell"
            for {set i 1} {$i <= $load} {incr i} {
                lappend lines "xl${k}_$i y$k z${k}_$i vdd 0 ebtaper_inv_1"
            }
            lappend lines ".meas tran [measure_name fall $cell $input] trig v(a$k) val=$half rise=1 targ v(y$k) val=$half fall=1"
            lappend lines ".meas tran [measure_name rise $cell $input] trig v(a$k) val=$half fall=1 targ v(y$k) val=$half rise=1"
        }
    }
    lappend lines ".tran 1p 12n" ".end"
    return [join $lines \n]
}

# Measured delays from ngspice's output: dict {cell input} -> {fall rise} in
# seconds.  Every measure must be there with a positive value.
proc ::balance::parse {text} {
    variable cells
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set result {}
    dict for {cell inputs} $cells {
        foreach input [dict keys $inputs] {
            set pair {}
            foreach edge {fall rise} {
                set name [measure_name $edge $cell $input]
                if {![dict exists $values $name]} {
                    error "balance: no measure $name in the ngspice output"
                }
                set value [dict get $values $name]
                if {![::jobs::finite $value] || $value <= 0} {
                    error "balance: measure $name is $value"
                }
                lappend pair $value
            }
            dict set result [list $cell $input] $pair
        }
    }
    return $result
}

proc ::balance::run {outdir} {
    variable root
    variable corners
    variable cells
    set netlists {}
    foreach cell [dict keys $cells] {
        set file [file join $root build extracted $cell.spice]
        if {![file exists $file]} {
            error "balance: $file is missing; run signoff extract first"
        }
        lappend netlists $file
    }

    return [::jobs::per_corner $outdir [dict keys $corners] balance [list ::balance::deck_at $netlists] \
        ::balance::parse balance]
}

proc ::balance::deck_at {netlists corner} {
    return [deck $corner $netlists]
}

if {[info exists argv0] && [file tail $argv0] eq "balance.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/balance.tcl OUTDIR"
        exit 2
    }
    set outdir [file normalize [lindex $argv 0]]
    if {[catch {::balance::run $outdir} report]} {
        puts stderr $report
        exit 1
    }
    puts [format "%-16s %-6s %-15s %8s %8s %7s" cell input corner fall_ps rise_ps rise/fall]
    dict for {corner cells} $report {
        dict for {key pair} $cells {
            lassign $key cell input
            lassign $pair fall rise
            puts [format "%-16s %-6s %-15s %8.1f %8.1f %7.2f" $cell $input $corner \
                [expr {$fall * 1e12}] [expr {$rise * 1e12}] [expr {$rise / $fall}]]
        }
    }
}
