#!/usr/bin/env tclsh
# Liberty characteriser for the row cells and the slice, on the netlists
# that `signoff extract` writes.
#
# One job per (cell, corner) holds every point of every arc in one ngspice
# run: each table point is one transient with a rising and a falling input
# ramp into the load, and each input state one operating point for leakage.
# The jobs run in parallel; the tables are then written as one Liberty file
# per corner for the row cells and one for the slice (char/slice.tcl).
#
# usage: tclsh char/liberty.tcl OUTDIR LIBDIR

source [file join [file dirname [file normalize [info script]]] jobs.tcl]
source [file join [file dirname [file normalize [info script]]] latch.tcl]
source [file join [file dirname [file normalize [info script]]] events.tcl]
source [file join [file dirname [file normalize [info script]]] slice.tcl]
source [file join [file dirname [file normalize [info script]]] .. slice sizing.tcl]

namespace eval ::liberty {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable corners {
        typ_3p30V_25C {process tt vdd 3.3 temp 25}
        slow_3p00V_25C {process ss vdd 3.0 temp 25}
    }

    # input slews (20-80, ns) and loads (pF) of every table
    variable slews {0.02 0.06 0.15 0.35 0.75 1.5 3.5}
    variable loads {0.001 0.004 0.012 0.03 0.07 0.15 0.3}

    # table point at which input capacitance is taken
    variable capacitance_point {1 2}

    # tables of each arc, as written per input pin
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}

    # logic cells: function, footprint, the level of the other inputs that
    # lets each input through, the slowest where several do, and the drive,
    # by which the loads scale; the output is Y and inverts unless given
    variable cells {
        ebtaper_inv_1 {function "!A" footprint inv inputs {A {}}}
        ebtaper_inv_2 {function "!A" footprint inv inputs {A {}} drive 2}
        ebtaper_inv_4 {function "!A" footprint inv inputs {A {}} drive 4}
        ebtaper_inv_8 {function "!A" footprint inv inputs {A {}} drive 8}
        ebtaper_nand2_1 {function "!(A&B)" footprint nand2 inputs {A {B 1} B {A 1}}}
        ebtaper_nor2_1 {function "!(A|B)" footprint nor2 inputs {A {B 0} B {A 0}}}
        ebtaper_nand3_1 {function "!(A&B&C)" footprint nand3
            inputs {A {B 1 C 1} B {A 1 C 1} C {A 1 B 1}}}
        ebtaper_a21oi_1 {function "!((A1&A2)|B1)" footprint a21oi
            inputs {A1 {A2 1 B1 0} A2 {A1 1 B1 0} B1 {A1 1 A2 0}}}
        ebtaper_buf_1 {function "A" footprint buf inputs {A {}} output X sense positive_unate}
    }
    variable latches {ebtaper_dlhrq_1}
    variable ties {
        ebtaper_tiehi {function 1 footprint tiehi}
        ebtaper_tielo {function 0 footprint tielo}
    }
    variable tie_abstol 1e-16
    variable others {ebtaper_tap ebtaper_fill_1 ebtaper_fill_2 ebtaper_endcap}

    # start of the first input edge, and the settling allowed per pF of load
    # on top of a fixed nanosecond
    variable start_ns 0.2
    variable settle_s_per_f 5.0e4
}

proc ::liberty::read_file {file} {
    if {[catch {::jobs::read_file $file} text]} {error "liberty: $text"}
    return $text
}

proc ::liberty::netlist {cell} {
    variable root
    return [file join $root build extracted $cell.spice]
}

proc ::liberty::ports {cell} {
    foreach line [split [read_file [netlist $cell]] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "liberty: no subcircuit $cell in [netlist $cell]"
}

# Area from the cell's LEF: width times height
proc ::liberty::area {cell} {
    variable root
    set lef [file join $root build lef $cell.lef]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [read_file $lef] -> width height]} {
        error "liberty: no SIZE in $lef"
    }
    return [format %.4f [expr {$width * $height}]]
}

# Every input state of a cell as a list of dicts pin -> 0 or 1
proc ::liberty::states {inputs} {
    set states {{}}
    foreach pin $inputs {
        set next {}
        foreach state $states {
            lappend next [dict set state $pin 0] [dict set state $pin 1]
        }
        set states $next
    }
    return $states
}

proc ::liberty::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc ::liberty::fmt {value} {
    return [format %.6g $value]
}

# Drive of a cell and its loads (pF), which scale with it
proc ::liberty::drive {cell} {
    variable cells
    if {[dict exists $cells $cell drive]} {return [dict get $cells $cell drive]}
    return 1
}

proc ::liberty::output {cell} {
    variable cells
    if {[dict exists $cells $cell output]} {return [dict get $cells $cell output]}
    return Y
}

proc ::liberty::sense {cell} {
    variable cells
    if {[dict exists $cells $cell sense]} {return [dict get $cells $cell sense]}
    return negative_unate
}

proc ::liberty::cell_loads {cell} {
    variable loads
    set drive [drive $cell]
    return [lmap load $loads {fmt [expr {$load * $drive}]}]
}

# Times of one table point: ramp, settling, window ends and maximum step;
# the output edge of a drive d into load C is that of X1 into C/d
proc ::liberty::timing {slew load {drive 1}} {
    variable start_ns
    variable settle_s_per_f
    set load [expr {double($load) / $drive}]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set settle [expr {1e-9 + $settle_s_per_f * $load * 1e-12}]
    set width [expr {$ramp + $settle}]
    set t0 [expr {$start_ns * 1e-9}]
    set t1 [expr {$t0 + $ramp + $width}]
    set t2 [expr {$t1 + $ramp + $width}]
    # the output edge sets the step: at a light load it is short even under
    # a slow input ramp
    set step [expr {min(50e-12, max(1e-12, (20e-12 + 1e4 * $load * 1e-12) / 50.0))}]
    return [list $ramp $width $t0 $t1 $t2 $step]
}

proc ::liberty::deck {cell corner} {
    variable cells
    variable corners
    variable slews
    variable start_ns
    set loads [cell_loads $cell]
    set drive [drive $cell]
    set vdd [dict get $corners $corner vdd]
    set inputs [dict keys [dict get $cells $cell inputs]]
    set lines [list "* Liberty characterisation: $cell at $corner" \
        ".lib cornerMOShv.lib mos_[dict get $corners $corner process]" \
        ".include [netlist $cell]" ".temp [dict get $corners $corner temp]" \
        ".options method=gear reltol=1e-4 num_threads=1" \
        ".param ramp=100p width=5n cl=1f"]
    set params {}
    foreach pin $inputs {lappend params "${pin}0=0" "${pin}1=0"}
    lappend lines ".param [join $params { }]" "vdd vdd 0 $vdd"
    foreach pin $inputs {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pulse(\{${pin}0\} \{${pin}1\} ${start_ns}n \{ramp\} \{ramp\} \{width\} 1)"
    }
    set nodes {}
    foreach port [ports $cell] {
        switch -- $port {
            VDD {lappend nodes vdd}
            VSS {lappend nodes 0}
            default {lappend nodes [expr {$port eq [output $cell] ? "y" : [string tolower $port]}]}
        }
    }
    lappend lines "xdut $nodes $cell" "cload y 0 \{cl\}" ".control"

    # leakage of every input state; a leakage current lies far below the
    # default abstol, which the transients need to keep their steps
    lappend lines "option abstol=1e-16"
    set k 0
    foreach state [states $inputs] {
        incr k
        dict for {pin level} $state {
            set v [expr {$level ? $vdd : 0}]
            lappend lines "alterparam ${pin}0=$v" "alterparam ${pin}1=$v"
        }
        lappend lines "reset" "op" "let leak_$k = -i(vdd) * $vdd" \
            "echo \"leak $k \$&leak_$k\"" "destroy all"
    }

    # Table points of every arc.  The input rises in the first window and
    # falls in the second, so an inverting output falls first, and a
    # positive-unate one rises first.
    lappend lines "option abstol=1e-12"
    set inverting [expr {[sense $cell] eq "negative_unate"}]
    set fall_edge [expr {$inverting ? "rise" : "fall"}]
    set rise_edge [expr {$inverting ? "fall" : "rise"}]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    dict for {pin side} [dict get $cells $cell inputs] {
        set source v[string tolower $pin]
        lappend lines "alterparam ${pin}0=0" "alterparam ${pin}1=$vdd"
        dict for {other level} $side {
            set v [expr {$level ? $vdd : 0}]
            lappend lines "alterparam ${other}0=$v" "alterparam ${other}1=$v"
        }
        set in [string tolower $pin]
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lassign [timing [lindex $slews $i] [lindex $loads $j] $drive] ramp width t0 t1 t2 step
                set id ${pin}_${i}_$j
                lassign [expr {$inverting ? [list $t0 $t1 $t1 $t2] : [list $t1 $t2 $t0 $t1]}] \
                    fall_from fall_to rise_from rise_to
                lappend lines "alterparam ramp=[fmt $ramp]" "alterparam width=[fmt $width]" \
                    "alterparam cl=[fmt [expr {[lindex $loads $j] * 1e-12}]]" "reset" \
                    "tran [fmt [expr {$step / 10.0}]] [fmt $t2] 0 [fmt $step]" \
                    "meas tran df_$id trig v($in) val=$half $fall_edge=1 targ v(y) val=$half fall=1" \
                    "meas tran dr_$id trig v($in) val=$half $rise_edge=1 targ v(y) val=$half rise=1" \
                    "meas tran sf_$id trig v(y) val=$high fall=1 targ v(y) val=$low fall=1" \
                    "meas tran sr_$id trig v(y) val=$low rise=1 targ v(y) val=$high rise=1" \
                    "meas tran ef_$id integ i(vdd) from=[fmt $fall_from] to=[fmt $fall_to]" \
                    "meas tran er_$id integ i(vdd) from=[fmt $rise_from] to=[fmt $rise_to]" \
                    "meas tran qr_$id integ i($source) from=[fmt $t0] to=[fmt $t1]" \
                    "meas tran qf_$id integ i($source) from=[fmt $t1] to=[fmt $t2]" \
                    "echo \"point $pin $i $j \$&dr_$id \$&df_$id \$&sr_$id \$&sf_$id \$&er_$id \$&ef_$id \$&qr_$id \$&qf_$id\"" \
                    "destroy all"
            }
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# A tie cell's leakage at an operating point, and the level of its output
proc ::liberty::tie_deck {cell corner} {
    variable corners
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set nodes [lmap port [ports $cell] {
        expr {$port eq "VDD" ? "vdd" : $port eq "VSS" ? "0" : [string tolower $port]}
    }]
    return [join [list "* Liberty characterisation: $cell at $corner" \
        ".lib cornerMOShv.lib mos_[dict get $c process]" ".include [netlist $cell]" \
        ".temp [dict get $c temp]" ".options num_threads=1" "vdd vdd 0 $vdd" \
        "xdut $nodes $cell" ".control" "option abstol=$::liberty::tie_abstol" "op" \
        "let leak = -i(vdd) * $vdd" "echo \"tie \$&leak \$&v(y)\"" "quit" ".endc" ".end"] \n]
}

# Leakage in pW of a tie cell from its log; its output must sit within 1% of
# the rail that its function names.  A tie has no path from VDD to VSS, and
# its supply current lies below the operating point's abstol, where its sign
# is noise, so the Liberty gives that resolution as an upper bound instead.
proc ::liberty::tie_figures {text cell corner} {
    variable tie_abstol
    variable ties
    set vdd [dict get $::liberty::corners $corner vdd]
    ::jobs::converged $text "liberty: $cell"
    if {![regexp -line {^tie (\S+) (\S+)$} $text -> power level]
            || ![::jobs::finite $power] || ![::jobs::finite $level]} {
        error "liberty: $cell: no leakage and level line"
    }
    set expect [expr {[dict get $ties $cell function] * $vdd}]
    if {abs($level - $expect) > 0.01 * $vdd} {
        error "liberty: $cell: Y sits at $level V"
    }
    return [dict create leakage [expr {max($power, $tie_abstol * $vdd) * 1e12}]]
}

# Figures of one job from its log: dict leak -> state index -> W, and
# point -> pin -> {i j} -> {rise fall rise_slew fall_slew rise_supply
# fall_supply rise_charge fall_charge} in SI units, as ngspice printed them;
# the supply figures are the integrals of the supply current over each
# output edge's window, the charge figures those of the input source
proc ::liberty::parse {text cell} {
    variable cells
    variable slews
    set loads [cell_loads $cell]
    set inputs [dict keys [dict get $cells $cell inputs]]
    ::jobs::converged $text "liberty: $cell"
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            leak {
                if {[llength $words] != 3 || ![::jobs::finite [lindex $words 2]]} {
                    error "liberty: $cell: unparsed line '$line'"
                }
                dict set result leak [lindex $words 1] [lindex $words 2]
            }
            point {
                set numbers [lrange $words 4 end]
                if {[llength $numbers] != 8} {
                    error "liberty: $cell: unparsed line '$line'"
                }
                foreach number $numbers {
                    if {![::jobs::finite $number]} {
                        error "liberty: $cell: unparsed line '$line'"
                    }
                }
                dict set result point [lindex $words 1] \
                    [list [lindex $words 2] [lindex $words 3]] $numbers
            }
        }
    }

    set count [llength [states $inputs]]
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $result leak $k]} {error "liberty: $cell: no leakage of state $k"}
    }
    foreach pin $inputs {
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                if {![dict exists $result point $pin [list $i $j]]} {
                    error "liberty: $cell: no point $pin $i $j"
                }
            }
        }
    }
    return $result
}

# Liberty figures of a cell at a corner from its measures: timing, slews and
# energies per pin as 7x7 tables in ns and pJ, capacitances in pF, leakage
# per state in pW
proc ::liberty::figures {measures cell corner} {
    variable cells
    variable corners
    variable slews
    variable capacitance_point
    variable tables
    set loads [cell_loads $cell]
    set drive [drive $cell]
    set vdd [dict get $corners $corner vdd]
    set inputs [dict keys [dict get $cells $cell inputs]]

    set leak {}
    set k 0
    foreach state [states $inputs] {
        incr k
        dict set leak [when $state] [expr {[dict get $measures leak $k] * 1e12}]
    }

    set pins {}
    set inverting [expr {[sense $cell] eq "negative_unate"}]
    dict for {pin side} [dict get $cells $cell inputs] {
        # leakage in the window after each output edge, in its final state
        set high [dict merge $side [list $pin 1]]
        set low [dict merge $side [list $pin 0]]
        set leak_high [expr {[dict get $leak [when [ordered $high $inputs]]] * 1e-12}]
        set leak_low [expr {[dict get $leak [when [ordered $low $inputs]]] * 1e-12}]
        lassign [expr {$inverting ? [list $leak_low $leak_high] : [list $leak_high $leak_low]}] \
            leak_rise leak_fall
        foreach name $tables {set $name {}}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach name $tables {set row_$name {}}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lassign [dict get $measures point $pin [list $i $j]] \
                    rise fall rise_slew fall_slew rise_supply fall_supply
                lassign [timing [lindex $slews $i] [lindex $loads $j] $drive] ramp width t0 t1 t2
                set load [expr {[lindex $loads $j] * 1e-12}]
                # the supply current integrals are negative while it delivers
                set rise_energy [expr {-$rise_supply * $vdd - $leak_rise * ($t2 - $t1)
                                       - $load * $vdd * $vdd}]
                set fall_energy [expr {-$fall_supply * $vdd - $leak_fall * ($t1 - $t0)}]
                lappend row_cell_rise [expr {$rise * 1e9}]
                lappend row_cell_fall [expr {$fall * 1e9}]
                lappend row_rise_transition [expr {$rise_slew * 1e9}]
                lappend row_fall_transition [expr {$fall_slew * 1e9}]
                lappend row_rise_power [expr {$rise_energy * 1e12}]
                lappend row_fall_power [expr {$fall_energy * 1e12}]
            }
            foreach name $tables {lappend $name [set row_$name]}
        }
        dict set pins $pin [dict create \
            {*}[capacitances [dict get $measures point $pin $capacitance_point] $vdd] \
            cell_rise $cell_rise cell_fall $cell_fall \
            rise_transition $rise_transition fall_transition $fall_transition \
            rise_power $rise_power fall_power $fall_power]
    }

    set total 0.0
    dict for {state value} $leak {set total [expr {$total + $value}]}
    return [dict create leak $leak cell_leakage [expr {$total / [dict size $leak]}] pins $pins]
}

# Pin capacitances in pF from a point's measures, whose last two are the
# input source's charge over the rising and the falling edge
proc ::liberty::capacitances {point vdd} {
    lassign [lrange $point end-1 end] rise_q fall_q
    # the source's current integral is negative while it charges the pin
    set rise_c [expr {-$rise_q / $vdd * 1e12}]
    set fall_c [expr {$fall_q / $vdd * 1e12}]
    return [dict create rise_capacitance $rise_c fall_capacitance $fall_c \
        capacitance [expr {($rise_c + $fall_c) / 2.0}]]
}

# A state dict in the order of the cell's inputs
proc ::liberty::ordered {state inputs} {
    set result {}
    foreach pin $inputs {dict set result $pin [dict get $state $pin]}
    return $result
}

proc ::liberty::table {indent name template values {loads ""} {slews ""}} {
    if {$loads eq ""} {set loads $::liberty::loads}
    if {$slews eq ""} {set slews $::liberty::slews}
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 (\"[join $slews {, }]\");" \
        "$pad  index_2 (\"[join $loads {, }]\");" \
        "$pad  values ( \\"]
    set rows {}
    foreach row $values {
        lappend rows "$pad    \"[join [lmap v $row {fmt $v}] {, }]\""
    }
    lappend lines "[join $rows ", \\\n"] \\" "$pad  );" "$pad\}"
    return [join $lines \n]
}

# Opening lines of a library: the units, thresholds and conditions that
# every library of ours shares
proc ::liberty::header {name corner} {
    variable corners
    variable slews
    set c [dict get $corners $corner]
    return [list \
        "/* $name: written by char/liberty.tcl (make lib) from the netlists of" \
        "   signoff extract; do not edit */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_max_transition : [lindex $slews end];" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $c temp];" \
        "  nom_voltage : [dict get $c vdd];" \
        "  operating_conditions ($corner) \{" \
        "    process : 1;" \
        "    temperature : [dict get $c temp];" \
        "    voltage : [dict get $c vdd];" \
        "  \}" \
        "  default_operating_conditions : $corner;"]
}

proc ::liberty::write {corner results} {
    variable corners
    variable cells
    variable latches
    variable ties
    variable others
    variable slews
    variable loads
    set lines [header ebtaper_$corner $corner]
    lappend lines \
        "  lu_table_template (delay_7x7) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join $slews {, }]\");" \
        "    index_2 (\"[join $loads {, }]\");" \
        "  \}" \
        "  power_lut_template (energy_7x7) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join $slews {, }]\");" \
        "    index_2 (\"[join $loads {, }]\");" \
        "  \}" {*}[::latch::templates $::latch::constraint_slews]

    dict for {cell info} $cells {
        set figures [dict get $results $cell]
        lappend lines "  cell ($cell) \{" \
            "    area : [area $cell];" \
            "    cell_footprint : \"[dict get $info footprint]\";" \
            "    cell_leakage_power : [fmt [dict get $figures cell_leakage]];"
        dict for {state value} [dict get $figures leak] {
            lappend lines "    leakage_power () \{" \
                "      value : [fmt $value];" \
                "      when : \"$state\";" "    \}"
        }
        dict for {pin p} [dict get $figures pins] {
            lappend lines "    pin ($pin) \{" \
                "      direction : input;" \
                "      capacitance : [fmt [dict get $p capacitance]];" \
                "      rise_capacitance : [fmt [dict get $p rise_capacitance]];" \
                "      fall_capacitance : [fmt [dict get $p fall_capacitance]];" \
                "    \}"
        }
        lappend lines "    pin ([output $cell]) \{" \
            "      direction : output;" \
            "      function : \"[dict get $info function]\";" \
            "      max_capacitance : [lindex [cell_loads $cell] end];"
        dict for {pin p} [dict get $figures pins] {
            lappend lines "      timing () \{" \
                "        related_pin : \"$pin\";" \
                "        timing_sense : [sense $cell];" \
                "        timing_type : combinational;"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines [table 8 $name delay_7x7 [dict get $p $name] [cell_loads $cell]]
            }
            lappend lines "      \}"
        }
        dict for {pin p} [dict get $figures pins] {
            lappend lines "      internal_power () \{" \
                "        related_pin : \"$pin\";" \
                [table 8 rise_power energy_7x7 [dict get $p rise_power] [cell_loads $cell]] \
                [table 8 fall_power energy_7x7 [dict get $p fall_power] [cell_loads $cell]] \
                "      \}"
        }
        lappend lines "    \}" "  \}"
    }
    foreach cell $latches {
        lappend lines {*}[::latch::cell_lines $cell [dict get $results $cell] [area $cell]]
    }
    dict for {cell info} $ties {
        set leakage [fmt [dict get $results $cell leakage]]
        lappend lines "  cell ($cell) \{" "    area : [area $cell];" \
            "    cell_footprint : \"[dict get $info footprint]\";" \
            "    cell_leakage_power : $leakage;" \
            "    leakage_power () \{" "      value : $leakage;" "    \}" \
            "    pin (Y) \{" "      direction : output;" \
            "      function : \"[dict get $info function]\";" "    \}" "  \}"
    }
    foreach cell $others {
        lappend lines "  cell ($cell) \{" \
            "    area : [area $cell];" \
            "    dont_touch : true;" \
            "    dont_use : true;" \
            "  \}"
    }
    lappend lines "\}"
    return [join $lines \n]
}

proc ::liberty::write_deck {dir text} {
    file delete -force $dir
    file mkdir $dir
    set fd [open [file join $dir char.sp] w]
    puts $fd $text
    close $fd
}

proc ::liberty::run {outdir libdir {cores ""}} {
    variable cells
    variable latches
    variable ties
    variable corners
    set dirs {}
    foreach corner [dict keys $corners] {
        # the slice's and the latch's constraint jobs are the longest, so
        # they go first
        foreach job [::slice::jobs $corner] {
            lassign $job name text
            set dir [file join $outdir $::slice::cell $corner $name]
            write_deck $dir $text
            lappend dirs $dir
        }
        foreach cell $latches {
            foreach job [::latch::jobs $cell $corner] {
                lassign $job name text
                set dir [file join $outdir $cell $corner $name]
                write_deck $dir $text
                lappend dirs $dir
            }
        }
        foreach cell [dict keys $cells] {
            set dir [file join $outdir $cell $corner]
            write_deck $dir [deck $cell $corner]
            lappend dirs $dir
        }
        foreach cell [dict keys $ties] {
            set dir [file join $outdir $cell $corner]
            write_deck $dir [tie_deck $cell $corner]
            lappend dirs $dir
        }
    }
    if {[catch {::jobs::run $dirs char.sp char.log $cores} message]} {
        error "liberty: $message"
    }
    collect $outdir $libdir
}

# One Liberty file per corner from the logs of every job
proc ::liberty::collect {outdir libdir} {
    variable cells
    variable latches
    variable ties
    variable corners
    file mkdir $libdir
    foreach corner [dict keys $corners] {
        set results {}
        foreach cell [dict keys $cells] {
            set log [file join $outdir $cell $corner char.log]
            dict set results $cell [figures [parse [read_file $log] $cell] $cell $corner]
        }
        foreach cell $latches {
            set logs {}
            foreach job [::latch::jobs $cell $corner] {
                set name [lindex $job 0]
                dict set logs $name [read_file [file join $outdir $cell $corner $name char.log]]
            }
            dict set results $cell [::latch::figures $logs $cell $corner]
        }
        foreach cell [dict keys $ties] {
            set log [file join $outdir $cell $corner char.log]
            dict set results $cell [tie_figures [read_file $log] $cell $corner]
        }
        set fd [open [file join $libdir ebtaper_$corner.lib] w]
        puts $fd [write $corner $results]
        close $fd

        set logs {}
        foreach job [::slice::jobs $corner] {
            set name [lindex $job 0]
            dict set logs $name [read_file [file join $outdir $::slice::cell $corner $name char.log]]
        }
        set fd [open [file join $libdir ${::slice::cell}_$corner.lib] w]
        puts $fd [::slice::library $corner [::slice::figures $logs $corner]]
        close $fd
    }
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/liberty.tcl OUTDIR LIBDIR"
        exit 2
    }
    if {[catch {::liberty::run [file normalize [lindex $argv 0]] [lindex $argv 1]} message]} {
        puts stderr $message
        exit 1
    }
}
