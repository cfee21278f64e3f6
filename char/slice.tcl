# Slice characterisation for char/liberty.tcl: the arcs of ebtaper_slice to
# PGATE and NGATE, its leakage per state, the capacitance and hidden power
# of every input, and the constraints of its enable latch as seen at PGATE,
# on the RC netlist that `signoff extract` writes.
#
# Each arc job drives one input through a sequence in which every measured
# edge moves an output, one transient per table point with both outputs
# loaded at the same multiple of their stated loads.  The constraints use
# the latch's bisection decks (char/latch.tcl) with OE as the stored pin,
# judged at PGATE with D high and at NGATE with D low.

namespace eval ::slice {
    variable cell ebtaper_slice
    variable inputs {D OE GATE RESET_B}
    variable outputs {PGATE NGATE}

    # loads as multiples of each output's stated load, and the settling time
    # after every step (ns)
    variable load_factors {1.0/3 1 2}
    variable settle_ns 3.0

    # arc jobs: the starting levels, the steps, and for each measured step
    # the outputs that it moves, with 1 where its delay is tabled.  RESET_B
    # is taken with GATE and OE high, its slowest side state, in which the
    # release moves the outputs back.
    variable jobs {
        arc_D {
            starts {D 0 OE 1 GATE 1 RESET_B 1}
            steps {{D 1 slew} {D 0 slew}}
            measured {1 {{PGATE fall 1} {NGATE fall 1}} 2 {{PGATE rise 1} {NGATE rise 1}}}
        }
        arc_OE {
            starts {D 1 OE 0 GATE 1 RESET_B 1}
            steps {{OE 1 slew} {OE 0 slew} {D 0 fast} {OE 1 slew} {OE 0 slew}}
            measured {1 {{PGATE fall 1}} 2 {{PGATE rise 1}} 4 {{NGATE rise 1}} 5 {{NGATE fall 1}}}
        }
        arc_GATE {
            starts {D 1 OE 0 GATE 1 RESET_B 1}
            steps {{GATE 0 fast} {OE 1 fast} {GATE 1 slew} {GATE 0 fast} {OE 0 fast}
                   {GATE 1 slew} {D 0 fast} {GATE 0 fast} {OE 1 fast} {GATE 1 slew}
                   {GATE 0 fast} {OE 0 fast} {GATE 1 slew}}
            measured {3 {{PGATE fall 1}} 6 {{PGATE rise 1}} 10 {{NGATE rise 1}} 13 {{NGATE fall 1}}}
        }
        arc_RESET_B {
            starts {D 1 OE 1 GATE 1 RESET_B 1}
            steps {{RESET_B 0 slew} {RESET_B 1 slew} {D 0 fast} {RESET_B 0 slew} {RESET_B 1 slew}}
            measured {1 {{PGATE rise 1}} 2 {{PGATE fall 1}} 4 {{NGATE fall 1}} 5 {{NGATE rise 1}}}
        }
    }

    # Liberty timing of each arc job's related pin to both outputs
    variable arcs {
        D {type combinational PGATE negative_unate NGATE negative_unate}
        OE {type combinational PGATE negative_unate NGATE positive_unate}
        GATE {type rising_edge PGATE non_unate NGATE non_unate}
        RESET_B {type combinational PGATE negative_unate NGATE positive_unate}
    }

    # hidden power: every input toggles while no output moves; when names
    # the states in which a toggle of that pin moves no output
    variable hidden {
        starts {D 0 OE 0 GATE 1 RESET_B 1}
        steps {{GATE 0 fast} {D 1 slew} {D 0 slew} {D 1 fast} {OE 1 slew} {OE 0 slew}
               {RESET_B 0 slew} {RESET_B 1 slew} {GATE 1 slew} {GATE 0 slew}}
        measured {2 {D rise} 3 {D fall} 5 {OE rise} 6 {OE fall} 7 {RESET_B fall}
                  8 {RESET_B rise} 9 {GATE rise} 10 {GATE fall}}
        when {
            D "PGATE&!NGATE"
            OE "!GATE|!RESET_B"
            GATE "!RESET_B|(OE&!PGATE)|(OE&NGATE)|(!OE&PGATE&!NGATE)"
            RESET_B "PGATE&!NGATE&(!GATE|!OE)"
        }
    }

    # the constraints are single values at the middle constraint slew of
    # both pins (ns), which keeps the slice within its time budget
    variable constraint_slews {0.35}

    # slew index of the hidden-power job at which the pin capacitance is
    # taken (0.06 ns, as for the row cells)
    variable capacitance_index 0

    # the latch's storage node in the flat netlist, and the most current (A)
    # that the leakage deck's source on it may carry
    variable store_node xlatch_store
    variable store_current 1e-10

    # shunt conductance on every node of the leakage deck, S
    variable gshunt 1e-18
}

# Stated load of each output in pF, from the committed sizes
proc ::slice::stated {} {
    set sizes [::sizing::read_sizes [file join $::liberty::root slice sizes.tcl]]
    return [dict create PGATE [dict get $sizes pgate load_pf] NGATE [dict get $sizes ngate load_pf]]
}

# Table loads of each output in pF
proc ::slice::loads {} {
    variable load_factors
    set result {}
    dict for {output load} [stated] {
        dict set result $output [lmap factor $load_factors {::liberty::fmt [expr "$load * $factor"]}]
    }
    return $result
}

# Slews of an arc job's tables: D's arcs take the row cells', the others the
# constraint slews
proc ::slice::slews {job} {
    return [expr {$job eq "arc_D" ? $::liberty::slews : $::latch::constraint_slews}]
}

# The slice's logic: the enable after a change of inputs, and the outputs
proc ::slice::enable {state} {
    if {![dict get $state RESET_B]} {return 0}
    if {[dict get $state GATE]} {return [dict get $state OE]}
    return [dict get $state EN]
}

proc ::slice::levels {state} {
    set d [dict get $state D]
    set en [dict get $state EN]
    return [dict create PGATE [expr {!($d && $en)}] NGATE [expr {!$d && $en}]]
}

# Leakage states: the inputs, and where the latch holds (GATE low, RESET_B
# high) the stored enable
proc ::slice::leak_states {} {
    set states {}
    foreach reset {0 1} {
        foreach gate {1 0} {
            foreach d {0 1} {
                foreach oe {0 1} {
                    set state [dict create D $d OE $oe GATE $gate RESET_B $reset]
                    if {!$reset || $gate} {
                        lappend states [dict set state EN [expr {$reset && $oe}]]
                    } else {
                        lappend states [dict set state EN 0] [dict set state EN 1]
                    }
                }
            }
        }
    }
    return $states
}

# The when of a state: its inputs, and its outputs where the latch holds
proc ::slice::when {state} {
    variable inputs
    set terms [lmap pin $inputs {expr {[dict get $state $pin] ? $pin : "!$pin"}}]
    if {[dict get $state RESET_B] && ![dict get $state GATE]} {
        dict for {pin level} [levels $state] {
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
    }
    return [join $terms &]
}

# Leakage in W after every step of a sequence, from the leakage per state in
# pW
proc ::slice::leaks {starts steps leak} {
    set state [dict merge $starts {EN 0}]
    dict set state EN [enable $state]
    set result {}
    foreach step $steps {
        lassign $step pin level
        dict set state $pin $level
        dict set state EN [enable $state]
        lappend result [expr {[dict get $leak [when $state]] * 1e-12}]
    }
    return $result
}

proc ::slice::header {corner title} {
    variable cell
    set header [::latch::header $cell $corner $title]
    set loads [stated]
    lappend header ".param cpgate=[dict get $loads PGATE]p cngate=[dict get $loads NGATE]p" \
        "cpgate pgate 0 \{cpgate\}" "cngate ngate 0 \{cngate\}"
    return $header
}

# The netlist with the nodes that one of Magic's joins (::jobs::join_ohms)
# joins made one, and the resistors within one node left out; a port keeps
# its name.  Magic joins the pieces of the slice's well by a few
# milliohms, and beside a leakage of picoamperes such a
# conductance leaves the supply current of an operating point to rounding
# (at ss, -0.62 pW with ngspice's default solver and 3.13 pW with KLU for
# one state, 2.23 pW with the join taken out).
proc ::slice::merge_joins {text ports} {
    set join_ohms $::jobs::join_ohms
    set joins {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$}
    set merged {}
    foreach line [split $text \n] {
        if {![regexp $joins $line -> a b ohms]} continue
        if {![string is double -strict $ohms]} {error "liberty: garbled resistor '$line'"}
        if {$ohms >= $join_ohms} continue
        foreach name {a b} {
            while {[dict exists $merged [set $name]]} {set $name [dict get $merged [set $name]]}
        }
        if {$a eq $b} continue
        if {$b in $ports} {lassign [list $b $a] a b}
        if {$b in $ports} {error "liberty: '$line' joins two ports"}
        dict set merged $b $a
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp $joins $line -> a b ohms] && $ohms < $join_ohms} continue
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength [lmap token $tokens {expr {[dict exists $merged $token] ? 1 : [continue]}}]]} {
            lappend lines $line
            continue
        }
        set tokens [lmap token $tokens {
            while {[dict exists $merged $token]} {set token [dict get $merged $token]}
            set token
        }]
        if {[string match R* [lindex $tokens 0]] && [lindex $tokens 1] eq [lindex $tokens 2]} continue
        lappend lines [join $tokens]
    }
    return [join $lines \n]
}

# The slice's netlist with the enable latch's storage node, the inverse of
# the enable, as one more port of a subcircuit ebtaper_slice_store, and
# Magic's joins taken out; the leakage deck holds the node at a level
# through it.
proc ::slice::store_netlist {} {
    variable cell
    variable store_node
    set text [merge_joins [::liberty::read_file [::liberty::netlist $cell]] [::liberty::ports $cell]]
    if {![regexp -line "\\s$store_node\\s" $text]} {
        error "liberty: $cell: no node $store_node in the netlist"
    }
    set ports [join [::liberty::ports $cell] { }]
    set header ".subckt $cell $ports"
    if {[string first $header $text] < 0} {error "liberty: $cell: no line '$header'"}
    return [string map [list $header ".subckt ${cell}_store $ports $store_node"] $text]
}

# Leakage of every state at an operating point.  A source holds the
# storage node at the state's level in every state, because gmin stepping
# drops a nodeset; its current, which must stay below store_current, shows
# that the circuit holds that level by itself.  Without a small shunt on
# every node the extracted slice's operating point fails to converge in some
# states at ss, and ngspice then falls back to a transient whose result
# still carries the stepping's shunts, a thousand times the leakage; the
# shunt draws at most 3.3 fA from about a thousand nodes.
proc ::slice::leak_deck {corner} {
    variable inputs
    variable cell
    variable gshunt
    set c [dict get $::liberty::corners $corner]
    set vdd [dict get $c vdd]
    set nodes [lmap port [::liberty::ports $cell] {
        expr {$port eq "VDD" ? "vdd" : $port eq "VSS" ? "0" : [string tolower $port]}
    }]
    set loads [stated]
    set lines [list "* Slice leakage: $cell at $corner" \
        ".lib cornerMOShv.lib mos_[dict get $c process]" [store_netlist] \
        ".temp [dict get $c temp]" ".options method=gear reltol=1e-4 num_threads=1 gshunt=$gshunt" \
        "vdd vdd 0 $vdd" "xdut $nodes store ${cell}_store" \
        "cpgate pgate 0 [dict get $loads PGATE]p" "cngate ngate 0 [dict get $loads NGATE]p"]
    set params [lmap pin $inputs {string cat [string tolower $pin] level=0}]
    lappend lines ".param [join $params { }] slevel=0" "vstore store 0 \{slevel\}"
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend lines "v$node $node 0 \{${node}level\}"
    }
    lappend lines ".control" "option abstol=1e-16"
    set k 0
    foreach state [leak_states] {
        incr k
        foreach pin $inputs {
            lappend lines "alterparam [string tolower $pin]level=[expr {[dict get $state $pin] ? $vdd : 0}]"
        }
        set level [expr {[dict get $state EN] ? 0 : $vdd}]
        lappend lines "alterparam slevel=$level" "reset" "op" \
            "let leak_$k = -i(vdd) * $vdd - i(vstore) * $level" \
            "echo \"leak $k \$&leak_$k \$&v(pgate) \$&v(ngate) \$&i(vstore)\"" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Leakage in W per state index; both outputs must sit at the state's levels
# and the source on the storage node may carry only a leakage current
proc ::slice::parse_leak {text vdd} {
    variable cell
    variable store_current
    ::jobs::converged $text "liberty: $cell"
    set states [leak_states]
    set result {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "leak"} continue
        lassign [::latch::numbers $line 5 $cell] k power pgate ngate current
        set k [expr {int($k)}]
        if {$k < 1 || $k > [llength $states]} {error "liberty: $cell: unparsed line '$line'"}
        set expect [levels [lindex $states $k-1]]
        foreach {output level} [list PGATE $pgate NGATE $ngate] {
            if {abs($level - [dict get $expect $output] * $vdd) > $::latch::level_tolerance * $vdd} {
                error "liberty: $cell: leakage state $k has $output at $level V"
            }
        }
        if {abs($current) > $store_current} {
            error "liberty: $cell: leakage state $k needs $current A to hold the storage node"
        }
        dict set result $k $power
    }
    for {set k 1} {$k <= [llength $states]} {incr k} {
        if {![dict exists $result $k]} {error "liberty: $cell: no leakage of state $k"}
    }
    return $result
}

# Time step of an arc point: it follows the input ramp, and stays short
# enough for the outputs' own edges
proc ::slice::step {ramp} {
    return [expr {min(10e-12, [::events::step $ramp])}]
}

# Points of an arc job: {id ramp settle step alters} for every slew and load
proc ::slice::arc_points {job} {
    variable settle_ns
    set loads [loads]
    set points {}
    set i 0
    foreach slew [slews $job] {
        set ramp [expr {$slew * 1e-9 / 0.6}]
        for {set j 0} {$j < 3} {incr j} {
            set alters [list "alterparam cpgate=[lindex [dict get $loads PGATE] $j]p" \
                "alterparam cngate=[lindex [dict get $loads NGATE] $j]p"]
            lappend points [list ${job}_${i}_$j $ramp [expr {$settle_ns * 1e-9}] [step $ramp] $alters]
        }
        incr i
    }
    return $points
}

# Measures of an arc point: per measured step, each output's delay and slew
# where tabled, and the supply over the step's window
proc ::slice::arc_measures {job vdd id starts end} {
    variable jobs
    set spec [dict get $jobs $job]
    set steps [dict get $spec steps]
    set lines {}
    set names {}
    dict for {k moved} [dict get $spec measured] {
        lassign [lindex $steps $k-1] pin level
        set pin_edge [expr {$level ? "rise" : "fall"}]
        lassign [::events::window $starts $end $k] from to
        foreach item $moved {
            lassign $item output edge tabled
            if {!$tabled} continue
            set base [string tolower $output]_${edge}
            lappend lines [::events::delay d_$base $pin $pin_edge $output $edge $from $vdd] \
                [::events::slew s_$base $output $edge $from $vdd]
            lappend names d_$base s_$base
        }
        lappend lines [::events::integral e_$k vdd $from $to]
        lappend names e_$k
    }
    return [list $lines $names]
}

proc ::slice::arc_deck {corner job} {
    variable jobs
    set vdd [dict get $::liberty::corners $corner vdd]
    set spec [dict get $jobs $job]
    return [::events::deck [header $corner "Slice $job"] [dict get $spec starts] \
        [dict get $spec steps] [arc_points $job] [list ::slice::arc_measures $job $vdd] $vdd]
}

proc ::slice::hidden_deck {corner} {
    variable hidden
    variable settle_ns
    set vdd [dict get $::liberty::corners $corner vdd]
    return [::events::deck [header $corner "Slice hidden power"] [dict get $hidden starts] \
        [dict get $hidden steps] \
        [::events::hidden_points hidden $::latch::constraint_slews [expr {$settle_ns * 1e-9}]] \
        [list ::events::hidden_measures [dict get $hidden measured]] $vdd]
}

# Jobs of the slice at a corner: {name deck}, the longest first
# The constraint decks' view of the slice: OE is stored, and both outputs
# carry the lightest load of their tables.  With D high PGATE shows the
# enable inverted, with D low NGATE shows it; each constraint is taken on
# both sides.
proc ::slice::profile {} {
    variable cell
    variable constraint_slews
    set loads [loads]
    dict set ::latch::profiles $cell [dict create data OE slews $constraint_slews \
        loads [list pgate [lindex [dict get $loads PGATE] 0] ngate [lindex [dict get $loads NGATE] 0]] \
        sides {{suffix "" held {D 1} out pgate invert 1} {suffix _ngate held {D 0} out ngate invert 0}}]
}

proc ::slice::jobs {corner} {
    variable cell
    variable jobs
    profile
    set result [::latch::constraint_jobs $cell $corner]
    foreach job [dict keys $jobs] {
        lappend result [list $job [arc_deck $corner $job]]
    }
    lappend result [list leak [leak_deck $corner]] [list hidden [hidden_deck $corner]]
    return $result
}

# Tables of one arc job from its log: output -> {cell_rise rows ...
# rise_power rows ...} in ns and pJ.  A step's supply energy is shared
# equally by the outputs that it moves, less the leakage of the state after
# it and, on a rising output, the load's C V^2.
proc ::slice::arc_tables {job text vdd leak} {
    variable cell
    variable jobs
    variable settle_ns
    set spec [dict get $jobs $job]
    set measures [::events::parse $text $cell]
    set leaks [leaks [dict get $spec starts] [dict get $spec steps] $leak]
    set loads [loads]
    set tables {}
    set i 0
    foreach slew [slews $job] {
        set ramp [expr {$slew * 1e-9 / 0.6}]
        lassign [::events::times [dict get $spec steps] $ramp [expr {$settle_ns * 1e-9}] 0.2e-9] starts end
        set rows {}
        for {set j 0} {$j < 3} {incr j} {
            set id ${job}_${i}_$j
            dict for {k moved} [dict get $spec measured] {
                lassign [::events::window $starts $end $k] from to
                lassign [::events::values $measures $id [list e_$k] $cell] supply
                set energy [expr {-$supply * $vdd - [lindex $leaks $k-1] * ($to - $from)}]
                foreach item $moved {
                    lassign $item output edge
                    if {$edge eq "rise"} {
                        set load [expr {[lindex [dict get $loads $output] $j] * 1e-12}]
                        set energy [expr {$energy - $load * $vdd * $vdd}]
                    }
                }
                set share [expr {$energy / [llength $moved] * 1e12}]
                foreach item $moved {
                    lassign $item output edge tabled
                    dict lappend rows $output ${edge}_power $share
                    if {!$tabled} continue
                    set base [string tolower $output]_$edge
                    lassign [::events::values $measures $id [list d_$base s_$base] $cell] delay slew_out
                    dict lappend rows $output cell_$edge [expr {$delay * 1e9}] \
                        ${edge}_transition [expr {$slew_out * 1e9}]
                }
            }
        }
        dict for {output values} $rows {
            dict for {name row} [::events::regroup $values] {
                dict lappend tables $output $name $row
            }
        }
        incr i
    }
    set result {}
    dict for {output values} $tables {
        dict set result $output [::events::regroup $values]
    }
    return $result
}

# Liberty figures of the slice at a corner from its job logs (dict job ->
# text)
proc ::slice::figures {logs corner} {
    variable cell
    variable jobs
    variable hidden
    variable settle_ns
    variable capacitance_index
    set vdd [dict get $::liberty::corners $corner vdd]

    set figures [::latch::leak_figures [parse_leak [dict get $logs leak] $vdd] [leak_states] ::slice::when]
    set leak [dict get $figures leak]

    foreach job [dict keys $jobs] {
        set pin [string range $job 4 end]
        dict set figures arcs $pin [arc_tables $job [dict get $logs $job] $vdd $leak]
    }

    set power [::events::hidden_figures [dict get $logs hidden] $cell hidden \
        [dict get $hidden steps] [dict get $hidden measured] $::latch::constraint_slews \
        [expr {$settle_ns * 1e-9}] $vdd [leaks [dict get $hidden starts] [dict get $hidden steps] $leak]]
    dict set figures hidden $power
    dict for {pin values} $power {
        set rise [lindex [dict get $values rise_capacitance] $capacitance_index]
        set fall [lindex [dict get $values fall_capacitance] $capacitance_index]
        dict set figures pins $pin [dict create rise_capacitance $rise fall_capacitance $fall \
            capacitance [expr {($rise + $fall) / 2.0}]]
    }

    profile
    dict set figures constraints [::latch::constraint_tables $logs $cell]
    dict set figures constraint_slews $::slice::constraint_slews
    return $figures
}

# Templates of the slice's tables, with PGATE's loads; NGATE's tables give
# their own index
proc ::slice::templates {} {
    set loads [join [dict get [loads] PGATE] {, }]
    set lines {}
    foreach {size slews} [list 7x3 $::liberty::slews 3x3 $::latch::constraint_slews] {
        foreach {kind group variable} {delay lu_table_template input_net_transition
                energy power_lut_template input_transition_time} {
            lappend lines "  $group (slice_${kind}_$size) \{" \
                "    variable_1 : $variable;" \
                "    variable_2 : total_output_net_capacitance;" \
                "    index_1 (\"[join $slews {, }]\");" \
                "    index_2 (\"$loads\");" "  \}"
        }
    }
    return $lines
}

# Lines of the slice cell in its library
proc ::slice::cell_lines {figures area} {
    variable cell
    variable arcs
    variable hidden
    set when [dict get $hidden when]
    set lines [list "  cell ($cell) \{" "    area : $area;" \
        "    cell_footprint : \"slice\";" \
        "    cell_leakage_power : [::liberty::fmt [dict get $figures cell_leakage]];"]
    dict for {state value} [dict get $figures leak] {
        lappend lines "    leakage_power () \{" "      value : [::liberty::fmt $value];" \
            "      when : \"$state\";" "    \}"
    }
    lappend lines "    latch (IQ, IQN) \{" "      enable : \"GATE\";" "      data_in : \"OE\";" \
        "      clear : \"!RESET_B\";" "    \}"

    lappend lines {*}[::latch::input_lines $figures D {}] \
        {*}[::latch::hidden_lines $figures D [dict get $when D]] "    \}" \
        {*}[::latch::input_lines $figures OE {}] \
        {*}[::latch::constraint_group GATE setup_falling {rise setup_rise fall setup_fall} $figures] \
        {*}[::latch::constraint_group GATE hold_falling {rise hold_rise fall hold_fall} $figures] \
        {*}[::latch::hidden_lines $figures OE [dict get $when OE]] "    \}" \
        {*}[::latch::input_lines $figures GATE {"      clock : true;"}] \
        {*}[::latch::constraint_group GATE min_pulse_width {rise pulse_gate} $figures] \
        {*}[::latch::hidden_lines $figures GATE [dict get $when GATE]] "    \}" \
        {*}[::latch::input_lines $figures RESET_B {}] \
        {*}[::latch::constraint_group GATE recovery_falling {rise recovery} $figures] \
        {*}[::latch::constraint_group GATE removal_falling {rise removal} $figures] \
        {*}[::latch::constraint_group RESET_B min_pulse_width {fall pulse_reset} $figures] \
        {*}[::latch::hidden_lines $figures RESET_B [dict get $when RESET_B]] "    \}"

    set loads [loads]
    foreach {output function} {PGATE "!(D&IQ)" NGATE "!D&IQ"} {
        set output_loads [dict get $loads $output]
        lappend lines "    pin ($output) \{" "      direction : output;" \
            "      function : \"$function\";" "      max_capacitance : [lindex $output_loads end];"
        dict for {pin arc} $arcs {
            set tables [dict get $figures arcs $pin $output]
            set size [expr {$pin eq "D" ? "7x3" : "3x3"}]
            set slews [slews arc_$pin]
            lappend lines "      timing () \{" "        related_pin : \"$pin\";" \
                "        timing_sense : [dict get $arc $output];" \
                "        timing_type : [dict get $arc type];"
            foreach name {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $tables $name]} {
                    lappend lines [::liberty::table 8 $name slice_delay_$size \
                        [dict get $tables $name] $output_loads $slews]
                }
            }
            lappend lines "      \}"
        }
        dict for {pin arc} $arcs {
            set tables [dict get $figures arcs $pin $output]
            set size [expr {$pin eq "D" ? "7x3" : "3x3"}]
            lappend lines "      internal_power () \{" "        related_pin : \"$pin\";"
            foreach name {rise_power fall_power} {
                lappend lines [::liberty::table 8 $name slice_energy_$size \
                    [dict get $tables $name] $output_loads [slews arc_$pin]]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

# The slice's library at a corner
proc ::slice::library {corner figures} {
    variable cell
    variable constraint_slews
    set lines [::liberty::header ${cell}_$corner $corner]
    lappend lines {*}[::latch::templates $constraint_slews] {*}[templates] \
        {*}[cell_lines $figures [::liberty::area $cell]] "\}"
    return [join $lines \n]
}
