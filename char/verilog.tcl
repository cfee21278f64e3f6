#!/usr/bin/env tclsh
# Verilog models of the logic cells, with specify delays from the typical
# Liberty
#
# usage: tclsh char/verilog.tcl LIB OUTDIR

source [file join [file dirname [file normalize [info script]]] jobs.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]

namespace eval ::verilog {
    # table entry of each specify delay: slew and load index, from 0; of
    # each timing check: constrained and related slew index
    variable entry {2 2}
    variable check_entry {1 1}
    variable primitives {inv not nand2 nand nor2 nor}
    variable checks {setup_falling hold_falling recovery_falling removal_falling min_pulse_width}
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

# Value of the specify entry of a constraint table
proc ::verilog::check {library cell pin type table} {
    variable check_entry
    if {[catch {::libreader::table $library $table} data]} {
        error "verilog: $cell: $type of $pin: $data"
    }
    lassign $check_entry i j
    if {[llength [dict get $data indexes]] == 1} {
        set value [lindex [dict get $data rows] 0 $i]
    } else {
        set value [lindex [dict get $data rows] $i $j]
    }
    if {![::libreader::number $value]} {
        error "verilog: $cell: $type of $pin at its specify entry is '$value'"
    }
    return $value
}

# Logic cells of a Liberty text: dict cell ->
# {footprint F inputs {A B} output Y delays {A {rise fall} ...} slew S
# load L checks {PIN {TYPE {EDGE value ...}}}}; a delay edge that the cell
# lacks is empty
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
        set checks {}
        foreach pin [::libreader::groups $cell pin] {
            foreach timing [::libreader::groups $pin timing] {
                set related [lindex [::libreader::attributes $timing related_pin] end]
                if {$related eq ""} {
                    error "verilog: $name: a timing group has no related pin"
                }
                set type [lindex [::libreader::attributes $timing timing_type] end]
                if {$type in $::verilog::checks} {
                    foreach edge {rise fall} {
                        foreach table [::libreader::groups $timing ${edge}_constraint] {
                            dict set checks [::libreader::name $pin] $type $edge \
                                [check $library $name [::libreader::name $pin] $type $table]
                        }
                    }
                    continue
                }
                set rise ""
                if {[llength [::libreader::groups $timing cell_rise]]} {
                    lassign [delay $library $name $related $timing cell_rise] rise
                }
                lassign [delay $library $name $related $timing cell_fall] fall slew load
                dict set delays $related [list $rise $fall]
            }
        }
        if {$footprint in {tiehi tielo}} {
            dict set result $name [dict create footprint $footprint inputs {} \
                output [lindex [::libreader::outputs $cell] 0] \
                function [lindex [::libreader::attributes \
                    [lindex [::libreader::groups $cell pin] 0] function] end]]
            continue
        }
        if {[dict size $delays] == 0} {
            error "verilog: $name: no timing group"
        }
        foreach pin $inputs {
            if {![dict exists $delays $pin]} {error "verilog: $name: no timing for $pin"}
        }
        dict set result $name [dict create footprint $footprint inputs $inputs \
            output [lindex [::libreader::outputs $cell] 0] delays $delays \
            slew $slew load $load checks $checks]
    }
    return $result
}

proc ::verilog::module {cell info lib} {
    variable primitives
    set footprint [dict get $info footprint]
    if {$footprint eq "dlhrq"} {
        return [latch $cell $info $lib]
    }
    if {$footprint in {tiehi tielo}} {
        return [tie $cell $info $lib]
    }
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

# A constant output, which has no timing
proc ::verilog::tie {cell info lib} {
    set output [dict get $info output]
    set level [dict get {tiehi 1 tielo 0} [dict get $info footprint]]
    if {[string trim [dict get $info function] {"}] ne $level} {
        error "verilog: $cell: function [dict get $info function] does not match [dict get $info footprint]"
    }
    return [join [list \
        "// $cell, written by char/verilog.tcl from [file tail $lib]; do not edit" \
        "`timescale 1ns/1ps" "`celldefine" "module $cell ($output);" "  output $output;" "" \
        "  assign $output = 1'b$level;" "endmodule" "`endcelldefine"] \n]
}

# A latch with an active-low clear; the timing checks take the constraint
# tables at the constrained and related slews of the check entry
proc ::verilog::latch {cell info lib} {
    variable check_entry
    set slew [string trim [dict get $info slew]]
    set load [string trim [dict get $info load]]
    set checks [dict get $info checks]
    foreach {pin type edge} {D setup_falling rise D setup_falling fall D hold_falling rise
            D hold_falling fall RESET_B recovery_falling rise RESET_B removal_falling rise
            GATE min_pulse_width rise RESET_B min_pulse_width fall} {
        if {![dict exists $checks $pin $type $edge]} {
            error "verilog: $cell: no $edge $type on $pin"
        }
    }
    lassign [dict get $info delays D] d_rise d_fall
    lassign [dict get $info delays GATE] gate_rise gate_fall
    lassign [dict get $info delays RESET_B] - reset_fall
    if {$reset_fall eq ""} {error "verilog: $cell: no fall delay from RESET_B"}
    set lines [list \
        "// $cell, written by char/verilog.tcl from [file tail $lib]; do not edit" \
        "// Specify delays are cell_rise and cell_fall at input slew $slew ns and load $load pF;" \
        "// timing checks are the constraint tables' entry [join $check_entry {, }] (from 0)." \
        "`timescale 1ns/1ps" "`celldefine" \
        "module $cell (Q, D, GATE, RESET_B);" \
        "  output Q;" "  input D;" "  input GATE;" "  input RESET_B;" "  reg stored;" "" \
        "  always @(D or GATE or RESET_B)" \
        "    if (!RESET_B)" "      stored = 1'b0;" "    else if (GATE)" "      stored = D;" "" \
        "  buf (Q, stored);" "" "  specify" \
        "    (D => Q) = ($d_rise, $d_fall);" \
        "    (posedge GATE => (Q : D)) = ($gate_rise, $gate_fall);" \
        "    (negedge RESET_B => (Q : 1'b0)) = ($reset_fall, $reset_fall);" \
        "    \$setuphold (negedge GATE, posedge D, [dict get $checks D setup_falling rise], [dict get $checks D hold_falling rise]);" \
        "    \$setuphold (negedge GATE, negedge D, [dict get $checks D setup_falling fall], [dict get $checks D hold_falling fall]);" \
        "    \$recrem (posedge RESET_B, negedge GATE, [dict get $checks RESET_B recovery_falling rise], [dict get $checks RESET_B removal_falling rise]);" \
        "    \$width (posedge GATE, [dict get $checks GATE min_pulse_width rise]);" \
        "    \$width (negedge RESET_B, [dict get $checks RESET_B min_pulse_width fall]);" \
        "  endspecify" "endmodule" "`endcelldefine"]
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
