#!/usr/bin/env tclsh
# Worst rise and fall delay of each input of the X1 gates with series
# stacks, against ebtaper_inv_1's, per corner, on the netlists that `signoff
# extract` writes.  Every input is driven by the same ramp and every cell
# drives four ebtaper_inv_1 inputs, so the delays compare the drive alone.
# An input's delay is the slowest over the side states that let it through.
#
# usage: tclsh char/drive.tcl OUTDIR

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval ::drive {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # corner: model section, supply, temperature
    variable corners {
        typ_3p30V_25C {mos_tt 3.3 25}
        slow_3p00V_25C {mos_ss 3.0 25}
    }
    variable reference ebtaper_inv_1
    # cell: each input and the side states that let it through
    variable cells {
        ebtaper_inv_1 {A {{}}}
        ebtaper_nand3_1 {A {{B 1 C 1}} B {{A 1 C 1}} C {{A 1 B 1}}}
        ebtaper_a21oi_1 {
            A1 {{A2 1 B1 0}} A2 {{A1 1 B1 0}}
            B1 {{A1 0 A2 0} {A1 1 A2 0} {A1 0 A2 1}}
        }
    }
    variable load 4
    # input slew (ns, 20-80), the middle of the Liberty's tables
    variable slew 0.15
    # slowest delay allowed, as a ratio to the reference's
    variable limit 1.15
}

proc ::drive::netlist {cell} {
    variable root
    return [file join $root build extracted $cell.spice]
}

# Cases of the deck in order: list of {cell input side}
proc ::drive::cases {} {
    variable cells
    set result {}
    dict for {cell inputs} $cells {
        dict for {input sides} $inputs {
            foreach side $sides {lappend result [list $cell $input $side]}
        }
    }
    return $result
}

# ports: cell -> port list, as the extracted netlists give them
proc ::drive::deck {corner ports} {
    variable corners
    variable load
    variable slew
    variable reference
    lassign [dict get $corners $corner] section vdd temp
    set half [expr {$vdd / 2.0}]
    set ramp [expr {$slew / 0.6}]

    set lines [list "* Worst drive of each input against $reference, $corner" \
        ".lib cornerMOShv.lib $section"]
    foreach cell [dict keys $ports] {lappend lines ".include [netlist $cell]"}
    lappend lines ".temp $temp" ".options method=gear num_threads=1" \
        "vdd vdd 0 $vdd" "vin in 0 pulse(0 $vdd 1n ${ramp}n ${ramp}n 4n 10n)"

    set k 0
    foreach case [cases] {
        lassign $case cell input side
        incr k
        set nodes {}
        foreach port [dict get $ports $cell] {
            if {$port eq $input} {
                lappend nodes in
            } elseif {[dict exists $side $port]} {
                lappend nodes [expr {[dict get $side $port] ? "vdd" : "0"}]
            } elseif {$port eq "VDD"} {
                lappend nodes vdd
            } elseif {$port eq "VSS"} {
                lappend nodes 0
            } else {
                lappend nodes y$k
            }
        }
        lappend lines "xu$k $nodes $cell"
        for {set i 1} {$i <= $load} {incr i} {
            lappend lines "xl${k}_$i y$k z${k}_$i vdd 0 $reference"
        }
        lappend lines \
            ".meas tran fall_$k trig v(in) val=$half rise=1 targ v(y$k) val=$half fall=1" \
            ".meas tran rise_$k trig v(in) val=$half fall=1 targ v(y$k) val=$half rise=1"
    }
    lappend lines ".tran 1p 12n" ".end"
    return [join $lines \n]
}

# Worst delays from ngspice's output: dict {cell input} -> {fall rise
# fall_side rise_side} in seconds, each edge's slowest side state beside it
proc ::drive::parse {text} {
    set names {}
    set k 0
    foreach case [cases] {
        incr k
        lappend names fall_$k rise_$k
    }
    if {[catch {::jobs::measures $text $names drive} values]} {error $values}

    set result {}
    set k 0
    foreach case [cases] {
        lassign $case cell input side
        incr k
        set key [list $cell $input]
        set worst [expr {[dict exists $result $key] ? [dict get $result $key] : {0 0 {} {}}}]
        foreach edge {fall rise} i {0 1} {
            set value [dict get $values ${edge}_$k]
            if {$value <= 0} {error "drive: measure ${edge}_$k is $value"}
            if {$value > [lindex $worst $i]} {
                lset worst $i $value
                lset worst [expr {$i + 2}] $side
            }
        }
        dict set result $key $worst
    }
    return $result
}

# Rows of the report: {cell input corner fall rise fall_ratio rise_ratio
# fall_side rise_side}, each ratio to the reference's delay at that corner
proc ::drive::rows {report} {
    variable reference
    set rows {}
    dict for {corner delays} $report {
        set key [list $reference [lindex [dict keys [dict get $::drive::cells $reference]] 0]]
        lassign [dict get $delays $key] fall_ref rise_ref
        dict for {key worst} $delays {
            lassign $key cell input
            lassign $worst fall rise fall_side rise_side
            lappend rows [list $cell $input $corner $fall $rise [expr {$fall / $fall_ref}] \
                [expr {$rise / $rise_ref}] $fall_side $rise_side]
        }
    }
    return $rows
}

proc ::drive::run {outdir} {
    variable corners
    variable cells
    set ports {}
    foreach cell [dict keys $cells] {
        set file [netlist $cell]
        if {![file exists $file]} {
            error "drive: $file is missing; run signoff extract first"
        }
        dict set ports $cell [::jobs::ports [::jobs::read_file $file] $cell]
    }

    return [::jobs::per_corner $outdir [dict keys $corners] drive [list ::drive::deck_at $ports] \
        ::drive::parse drive]
}

proc ::drive::deck_at {ports corner} {
    return [deck $corner $ports]
}

if {[info exists argv0] && [file tail $argv0] eq "drive.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/drive.tcl OUTDIR"
        exit 2
    }
    if {[catch {::drive::run [file normalize [lindex $argv 0]]} report]} {
        puts stderr $report
        exit 1
    }
    puts [format "%-16s %-5s %-15s %8s %8s %6s %6s  %s" cell input corner fall_ps rise_ps fall rise \
        "slowest side (fall, rise)"]
    set over 0
    foreach row [::drive::rows $report] {
        lassign $row cell input corner fall rise fall_ratio rise_ratio fall_side rise_side
        puts [format "%-16s %-5s %-15s %8.1f %8.1f %6.3f %6.3f  %s, %s" $cell $input $corner \
            [expr {$fall * 1e12}] [expr {$rise * 1e12}] $fall_ratio $rise_ratio \
            [expr {$fall_side eq "" ? "-" : $fall_side}] [expr {$rise_side eq "" ? "-" : $rise_side}]]
        if {max($fall_ratio, $rise_ratio) > $::drive::limit} {incr over}
    }
    if {$over} {
        puts stderr "drive: $over rows slower than $::drive::limit times $::drive::reference"
        exit 1
    }
}
