#!/usr/bin/env tclsh
# Verilog models of the logic cells, with specify delays from the typical
# Liberty
#
# usage: tclsh char/verilog.tcl LIB OUTDIR

source [file join [file dirname [file normalize [info script]]] jobs.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]

namespace eval ::verilog {
    # table entry of each specify delay: slew and load index, from 0
    variable entry {2 2}
    variable primitives {inv not nand2 nand nor2 nor}
}

proc ::verilog::read_file {file} {
    if {[catch {::jobs::read_file $file} text]} {error "verilog: $text"}
    return $text
}

# Value, slew and load of the specify entry of one table of a timing group
proc ::verilog::delay {library cell related timing type} {
    variable entry
    lassign $entry i j
    set table [lindex [::libreader::groups $timing $type] 0]
    if {$table eq ""} {
        error "verilog: $cell: no $type table for $related"
    }
    if {[catch {::libreader::table $library $table} data]} {
        error "verilog: $cell: $type of $related: $data"
    }
    if {[dict get $data variables] ne {input_net_transition total_output_net_capacitance}} {
        error "verilog: $cell: $type of $related has axes [dict get $data variables]"
    }
    set value [lindex [dict get $data rows] $i $j]
    if {![::libreader::number $value] || $value <= 0} {
        error "verilog: $cell: $type of $related at entry $i $j is '$value'"
    }
    lassign [dict get $data indexes] slews loads
    return [list $value [lindex $slews $i] [lindex $loads $j]]
}

# Logic cells of a Liberty text: dict cell ->
# {footprint F inputs {A B} delays {A {rise fall} ...} slew S load L}
proc ::verilog::cells {text} {
    if {[catch {::libreader::parse $text} library]} {
        error "verilog: parse error at $library"
    }
    set result {}
    foreach cell [::libreader::cells $library] {
        set name [::libreader::name $cell]
        set footprint [lindex [::libreader::attributes $cell cell_footprint] 0]
        if {$footprint eq ""} continue
        set inputs [::libreader::inputs $cell]
        set delays {}
        foreach pin [::libreader::groups $cell pin] {
            foreach timing [::libreader::groups $pin timing] {
                set related [lindex [::libreader::attributes $timing related_pin] end]
                if {$related eq ""} {
                    error "verilog: $name: a timing group has no related pin"
                }
                lassign [delay $library $name $related $timing cell_rise] rise
                lassign [delay $library $name $related $timing cell_fall] fall slew load
                dict set delays $related [list $rise $fall]
            }
        }
        if {[dict size $delays] == 0} {
            error "verilog: $name: no timing group"
        }
        foreach pin $inputs {
            if {![dict exists $delays $pin]} {error "verilog: $name: no timing for $pin"}
        }
        dict set result $name [dict create footprint $footprint inputs $inputs \
            delays $delays slew $slew load $load]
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
