#!/usr/bin/env tclsh
# Verilog models of the logic cells, with specify delays from the typical
# Liberty
#
# usage: tclsh char/verilog.tcl LIB OUTDIR

source [file join [file dirname [file normalize [info script]]] jobs.tcl]
source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]

namespace eval ::verilog {
    # table entry of each specify delay: the slew nearest this one (ns), and
    # the third load of a row cell's table or the middle one, the stated
    # load, of the slice's; of each timing check: constrained and related
    # slew index, or the one entry of a single value
    variable entry_slew 0.15
    variable entry_loads {7 2 3 1}
    variable check_entry {1 1}
    variable primitives {inv not buf buf nand2 nand nand3 nand nor2 nor}
    # footprints that no one primitive models: their gates, as primitive,
    # output and inputs, on wires named after the footprint
    variable networks {a21oi {{and a21oi_and A1 A2} {nor Y a21oi_and B1}}}
    variable checks {setup_falling hold_falling recovery_falling removal_falling min_pulse_width}
}

proc ::verilog::read_file {file} {
    if {[catch {::jobs::read_file $file} text]} {error "verilog: $text"}
    return $text
}

# Position of the specify entry in a table's indexes
proc ::verilog::entry {slews loads} {
    variable entry_slew
    variable entry_loads
    set i 0
    for {set k 1} {$k < [llength $slews]} {incr k} {
        if {abs([lindex $slews $k] - $entry_slew) < abs([lindex $slews $i] - $entry_slew)} {
            set i $k
        }
    }
    if {![dict exists $entry_loads [llength $loads]]} {
        error "no specify entry for a table of [llength $loads] loads"
    }
    return [list $i [dict get $entry_loads [llength $loads]]]
}

# Value, slew and load of the specify entry of one table of a timing group
proc ::verilog::delay {library cell related timing type} {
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
    lassign [dict get $data indexes] slews loads
    if {[catch {entry $slews $loads} position]} {error "verilog: $cell: $type of $related: $position"}
    lassign $position i j
    set value [lindex [dict get $data rows] $i $j]
    if {![::libreader::number $value] || $value <= 0} {
        error "verilog: $cell: $type of $related at entry $i $j is '$value'"
    }
    return [list $value [lindex $slews $i] [lindex $loads $j]]
}

# Value of the specify entry of a constraint table
proc ::verilog::check {library cell pin type table} {
    variable check_entry
    if {[catch {::libreader::table $library $table} data]} {
        error "verilog: $cell: $type of $pin: $data"
    }
    lassign $check_entry i j
    if {[llength [lindex [dict get $data indexes] 0]] == 1} {
        lassign {0 0} i j
    }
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
# {footprint F inputs {A B} outputs {Y} delays {Y {A {rise fall} ...}}
# entries {Y {A {slew load}}} checks {PIN {TYPE {EDGE value ...}}}}; a delay
# edge that the cell lacks is empty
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
        set entries {}
        set checks {}
        foreach pin [::libreader::groups $cell pin] {
            set output [::libreader::name $pin]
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
                set edges {}
                foreach type {cell_rise cell_fall} {
                    set value ""
                    if {[llength [::libreader::groups $timing $type]]} {
                        lassign [delay $library $name $related $timing $type] value slew load
                        dict set entries $output $related [list $slew $load]
                    }
                    lappend edges $value
                }
                if {$edges eq {{} {}}} {
                    error "verilog: $name: the timing group of $related to $output has no delay table"
                }
                dict set delays $output $related $edges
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
        set outputs [::libreader::outputs $cell]
        foreach output $outputs {
            foreach pin $inputs {
                if {![dict exists $delays $output $pin]} {
                    error "verilog: $name: no timing for $pin to $output"
                }
            }
        }
        dict set result $name [dict create footprint $footprint inputs $inputs \
            outputs $outputs delays $delays entries $entries checks $checks]
    }
    return $result
}

proc ::verilog::module {cell info lib} {
    variable primitives
    variable networks
    set footprint [dict get $info footprint]
    if {$footprint eq "dlhrq"} {
        return [latch $cell $info $lib]
    }
    if {$footprint eq "slice"} {
        return [slice $cell $info $lib]
    }
    if {$footprint in {tiehi tielo}} {
        return [tie $cell $info $lib]
    }
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    if {[llength $outputs] != 1} {error "verilog: $cell: outputs $outputs, not one"}
    set output [lindex $outputs 0]
    if {[dict exists $primitives $footprint]} {
        set gates [list [list [dict get $primitives $footprint] $output {*}$inputs]]
    } elseif {[dict exists $networks $footprint]} {
        set gates [dict get $networks $footprint]
    } else {
        error "verilog: $cell: no primitive for footprint $footprint"
    }
    lassign [dict get $info entries $output [lindex $inputs 0]] slew load
    set lines [list \
        "// $cell, written by char/verilog.tcl from [file tail $lib]; do not edit" \
        "// Specify delays are cell_rise and cell_fall at input slew $slew ns and load $load pF." \
        "`timescale 1ns/1ps" "`celldefine" \
        "module $cell ($output, [join $inputs {, }]);" \
        "  output $output;"]
    foreach pin $inputs {lappend lines "  input $pin;"}
    set wires {}
    foreach gate $gates {
        set net [lindex $gate 1]
        if {$net ni $inputs && $net ne $output && $net ni $wires} {lappend wires $net}
    }
    foreach net $wires {lappend lines "  wire $net;"}
    lappend lines ""
    foreach gate $gates {
        set ports [lrange $gate 1 end]
        foreach net $ports {
            if {$net ni $inputs && $net ne $output && $net ni $wires} {
                error "verilog: $cell: the $footprint model names $net, no pin of the cell"
            }
        }
        lappend lines "  [lindex $gate 0] ([join $ports {, }]);"
    }
    lappend lines "" "  specify"
    foreach pin $inputs {
        lassign [dict get $info delays $output $pin] rise fall
        foreach {edge value} [list rise $rise fall $fall] {
            if {$value eq ""} {error "verilog: $cell: no cell_$edge table for $pin"}
        }
        lappend lines "    ($pin => $output) = ($rise, $fall);"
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
    lassign [dict get $info entries Q D] slew load
    set checks [dict get $info checks]
    require_checks $cell $checks D
    lassign [dict get $info delays Q D] d_rise d_fall
    lassign [dict get $info delays Q GATE] gate_rise gate_fall
    lassign [dict get $info delays Q RESET_B] - reset_fall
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

# Every timing check that a latch with data pin data carries
proc ::verilog::require_checks {cell checks data} {
    foreach {pin type edge} [list $data setup_falling rise $data setup_falling fall \
            $data hold_falling rise $data hold_falling fall RESET_B recovery_falling rise \
            RESET_B removal_falling rise GATE min_pulse_width rise RESET_B min_pulse_width fall] {
        if {![dict exists $checks $pin $type $edge]} {
            error "verilog: $cell: no $edge $type on $pin"
        }
    }
}

# Path delays of the slice; on a bank's buses, whose bits have the same
# delays, each path with => joins bit k to bit k
proc ::verilog::slice_paths {cell info} {
    set lines {}
    foreach output {PGATE NGATE} {
        foreach pin {D OE GATE RESET_B} {
            lassign [dict get $info delays $output $pin] rise fall
            if {$rise eq "" || $fall eq ""} {
                error "verilog: $cell: no rise and fall delay from $pin to $output"
            }
            if {$pin eq "GATE"} {
                lappend lines "    (posedge GATE => ($output : OE)) = ($rise, $fall);"
            } else {
                lappend lines "    ($pin => $output) = ($rise, $fall);"
            }
        }
    }
    return $lines
}

# Timing checks of the slice, for bit bit of a bank or, with bit "", for the
# slice itself
proc ::verilog::slice_checks {cell info bit} {
    set checks [dict get $info checks]
    require_checks $cell $checks OE
    set b [expr {$bit eq "" ? "" : "\[$bit\]"}]
    set lines {}
    lappend lines \
        "    \$setuphold (negedge GATE$b, posedge OE$b, [dict get $checks OE setup_falling rise], [dict get $checks OE hold_falling rise]);" \
        "    \$setuphold (negedge GATE$b, negedge OE$b, [dict get $checks OE setup_falling fall], [dict get $checks OE hold_falling fall]);" \
        "    \$recrem (posedge RESET_B$b, negedge GATE$b, [dict get $checks RESET_B recovery_falling rise], [dict get $checks RESET_B removal_falling rise]);" \
        "    \$width (posedge GATE$b, [dict get $checks GATE min_pulse_width rise]);" \
        "    \$width (negedge RESET_B$b, [dict get $checks RESET_B min_pulse_width fall]);"
    return $lines
}

# Header comment lines of the slice's specify entries
proc ::verilog::slice_entries {info} {
    lassign [dict get $info entries PGATE D] d_slew pgate_load
    lassign [dict get $info entries PGATE OE] other_slew
    lassign [dict get $info entries NGATE D] - ngate_load
    return [list \
        "// Specify delays are cell_rise and cell_fall at the stated loads ([string trim $pgate_load] pF on PGATE," \
        "// [string trim $ngate_load] pF on NGATE) and an input slew of [string trim $d_slew] ns from D and" \
        "// [string trim $other_slew] ns from the other inputs;" \
        "// timing checks are the single values of the constraint tables."]
}

# The slice: its enable latch, the gating, and a path delay from every input
# to both outputs
proc ::verilog::slice {cell info lib} {
    set specify [concat [slice_paths $cell $info] [slice_checks $cell $info ""]]
    set lines [list \
        "// $cell, written by char/verilog.tcl from [file tail $lib]; do not edit" \
        {*}[slice_entries $info] \
        "`timescale 1ns/1ps" "`celldefine" \
        "module $cell (PGATE, NGATE, D, OE, GATE, RESET_B);" \
        "  output PGATE;" "  output NGATE;" "  input D;" "  input OE;" "  input GATE;" \
        "  input RESET_B;" "  reg enable;" "" \
        "  always @(OE or GATE or RESET_B)" \
        "    if (!RESET_B)" "      enable = 1'b0;" "    else if (GATE)" "      enable = OE;" "" \
        "  not (enable_n, enable);" "  nand (PGATE, D, enable);" "  nor (NGATE, D, enable_n);" "" \
        "  specify" {*}$specify "  endspecify" "endmodule" "`endcelldefine"]
    return [join $lines \n]
}

# A bank of count slices: bit k of every bus is slice k, with the slice's
# path delays and its timing checks on every bit
proc ::verilog::bank {name count cell info lib} {
    set top [expr {$count - 1}]
    set specify [slice_paths $cell $info]
    for {set k 0} {$k < $count} {incr k} {
        lappend specify {*}[slice_checks $cell $info $k]
    }
    set lines [list \
        "// $name, $count slices of $cell, written by char/verilog.tcl from [file tail $lib]; do not edit" \
        {*}[slice_entries $info] \
        "`timescale 1ns/1ps" "`celldefine" \
        "module $name (PGATE, NGATE, D, OE, GATE, RESET_B);" \
        "  output \[$top:0\] PGATE;" "  output \[$top:0\] NGATE;" "  input \[$top:0\] D;" \
        "  input \[$top:0\] OE;" "  input \[$top:0\] GATE;" "  input \[$top:0\] RESET_B;" \
        "  reg \[$top:0\] enable;" "  wire \[$top:0\] enable_n;" "  integer k;" "" \
        "  always @(OE or GATE or RESET_B)" \
        "    for (k = 0; k < $count; k = k + 1)" \
        "      if (!RESET_B\[k\])" "        enable\[k\] = 1'b0;" "      else if (GATE\[k\])" \
        "        enable\[k\] = OE\[k\];" "" \
        "  not enable_not\[$top:0\] (enable_n, enable);" \
        "  nand pgate_gate\[$top:0\] (PGATE, D, enable);" \
        "  nor ngate_gate\[$top:0\] (NGATE, D, enable_n);" "" \
        "  specify" {*}$specify "  endspecify" "endmodule" "`endcelldefine"]
    return [join $lines \n]
}

# With a bank's name and count, the model of that bank of the library's
# slice; without, a model of every logic cell of the library
if {[info exists argv0] && [file tail $argv0] eq "verilog.tcl"} {
    if {[llength $argv] != 2 && [llength $argv] != 4} {
        puts stderr "usage: tclsh char/verilog.tcl LIB OUTDIR ?BANK COUNT?"
        exit 2
    }
    lassign $argv lib outdir bank count
    if {[catch {
        set cells [::verilog::cells [::verilog::read_file $lib]]
        if {[dict size $cells] == 0} {error "verilog: no logic cell in $lib"}
        file mkdir $outdir
        if {$bank ne ""} {
            if {![string is integer -strict $count] || $count < 1} {
                error "verilog: $bank needs a count of at least 1, not '$count'"
            }
            set slices [dict filter $cells script {cell info} {expr {[dict get $info footprint] eq "slice"}}]
            if {[dict size $slices] != 1} {error "verilog: $lib has no one slice for $bank"}
            set cells [dict create $bank [list bank $count {*}$slices]]
        }
        dict for {cell info} $cells {
            set fd [open [file join $outdir $cell.v] w]
            if {[lindex $info 0] eq "bank"} {
                lassign $info - count slice slice_info
                puts $fd [::verilog::bank $cell $count $slice $slice_info $lib]
            } else {
                puts $fd [::verilog::module $cell $info $lib]
            }
            close $fd
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
