# Latch characterisation for char/liberty.tcl: the delay arcs, leakage and
# pin capacitance of ebtaper_dlhrq_1, and its setup, hold, recovery, removal
# and minimum pulse widths.
#
# Each delay arc is one job of transients, one per table point, with the
# other pins sequenced so that the measured edge moves Q.  Each constraint
# is found by bisection inside ngspice on a fixed number of steps: the cell
# passes when Q ends within 10% of the expected rail and is still there 1 ns
# earlier, and where Q must hold its level (hold, removal) when it never
# moves by half its swing on the way.  The figure is the least passing
# separation between the 50% points of the two edges (for a pulse, between
# its own two edges).

namespace eval ::latch {
    variable cell ebtaper_dlhrq_1

    # constraint tables: slews of the constrained and related pins (ns),
    # bisection steps, and the settling allowed after the last edge (ns)
    variable constraint_slews {0.06 0.35 1.5}
    variable steps 12
    variable settle_ns 2.0

    # share of the rail within which Q must end, and share of its swing by
    # which a Q that holds may move on the way
    variable level_tolerance 0.1
    variable hold_tolerance 0.5

    # delay arcs to Q, both edges of each
    variable arcs {
        D {timing_type combinational sense positive_unate}
        GATE {timing_type rising_edge sense non_unate}
        RESET_B {timing_type combinational sense positive_unate}
    }

    # constraints: {kind pin related table_edge moving_edge expected_q}
    # The separation is before the related GATE fall for setup and recovery,
    # after it for hold and removal; for a pulse, its width.
    variable constraints {
        setup_rise {kind setup pin D edge rise expect 1}
        setup_fall {kind setup pin D edge fall expect 0}
        hold_rise {kind hold pin D edge rise expect 0}
        hold_fall {kind hold pin D edge fall expect 1}
        recovery {kind recovery pin RESET_B edge rise expect 1}
        removal {kind removal pin RESET_B edge rise expect 0}
        pulse_gate {kind pulse pin GATE edge rise expect 1}
        pulse_reset {kind pulse pin RESET_B edge fall expect 0}
    }

    # fast edge that sets up a state before the measured events, s
    variable setup_edge 20e-12

    # what the constraint decks drive and judge in each cell: the pin that
    # the latch stores, the loads (node and pF; the lightest of the tables,
    # on which an output that holds moves most), and one or more sides, each
    # with the pins it holds (pin and level), the node whose level shows the
    # stored value and whether it shows it inverted.  A constraint is the
    # largest over the sides.
    variable profiles {
        ebtaper_dlhrq_1 {data D loads {q 0.001} sides {{suffix "" held {} out q invert 0}}}
    }

    # a pulse works only if the output has crossed 50% by the time that it
    # does after a wide pulse, measured from the opening edge, times this
    variable pulse_delay_factor 1.05

    # hidden power: every input toggles at the constraint slews while Q
    # holds 0, with the settling time after each edge (ns) and the load on Q
    # (pF); when names the states in which a toggle of that pin moves no
    # output
    variable hidden_settle_ns 2.0
    variable hidden_load 0.012
    variable hidden {
        starts {D 0 GATE 1 RESET_B 1}
        steps {{GATE 0 fast} {D 1 slew} {D 0 slew} {RESET_B 0 slew} {RESET_B 1 slew}
               {GATE 1 slew} {GATE 0 slew}}
        measured {2 {D rise} 3 {D fall} 4 {RESET_B fall} 5 {RESET_B rise} 6 {GATE rise}
                  7 {GATE fall}}
        when {D "!GATE|!RESET_B" GATE "!RESET_B|(D&Q)|(!D&!Q)" RESET_B "!Q&(!GATE|!D)"}
    }
}

# Leakage states: the six in which the inputs decide Q, then the four in
# which the latch holds either level
proc ::latch::leak_states {} {
    set states {}
    foreach d {0 1} {
        foreach gate {0 1} {
            lappend states [dict create D $d GATE $gate RESET_B 0 Q 0]
        }
        lappend states [dict create D $d GATE 1 RESET_B 1 Q $d]
    }
    foreach d {0 1} {
        foreach q {0 1} {
            lappend states [dict create D $d GATE 0 RESET_B 1 Q $q]
        }
    }
    return $states
}

proc ::latch::when {state} {
    set terms {}
    dict for {pin level} $state {
        if {$pin eq "Q" && ([dict get $state GATE] || ![dict get $state RESET_B])} continue
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# The storage node: the gate net of the devices that drive Q
proc ::latch::store_node {cell} {
    set nets {}
    foreach line [split [::liberty::read_file [::liberty::netlist $cell]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} continue
        lassign $words name drain gate source
        if {$drain eq "Q" || $source eq "Q"} {lappend nets $gate}
    }
    set nets [lsort -unique $nets]
    if {[llength $nets] != 1} {
        error "liberty: $cell: the devices on Q have gates '$nets', not one storage node"
    }
    return [lindex $nets 0]
}

proc ::latch::header {cell corner title} {
    set c [dict get $::liberty::corners $corner]
    set vdd [dict get $c vdd]
    set nodes {}
    foreach port [::liberty::ports $cell] {
        switch -- $port {
            VDD {lappend nodes vdd}
            VSS {lappend nodes 0}
            default {lappend nodes [string tolower $port]}
        }
    }
    return [list "* $title: $cell at $corner" \
        ".lib cornerMOShv.lib mos_[dict get $c process]" \
        ".include [::liberty::netlist $cell]" ".temp [dict get $c temp]" \
        ".options method=gear reltol=1e-4 num_threads=1" \
        "vdd vdd 0 $vdd" "xdut $nodes $cell"]
}

# A PWL source from a start level and a list of {time level} corners, each a
# parameter expression
proc ::latch::pwl {name node start corners} {
    set points [list 0 $start]
    foreach corner $corners {
        lassign $corner time level
        lappend points "\{$time\}" "\{$level\}"
    }
    return "$name $node 0 pwl([join $points { }])"
}

# An edge from level a to b with its 50% point at centre and full ramp
proc ::latch::edge {centre ramp a b} {
    return [list [list "$centre-($ramp)/2" $a] [list "$centre+($ramp)/2" $b]]
}

# Sources of a delay-arc point.  Parameters: ramp, width and cl, and the
# times t0, t1, t2 and, for GATE, tg (its fall) and td (D's fall).
proc ::latch::arc_sources {pin vdd} {
    set fast $::latch::setup_edge
    switch -- $pin {
        D {
            return [list "vgate gate 0 $vdd" "vreset_b reset_b 0 $vdd" \
                [pwl vd d 0 [list {t0 0} [list t0+ramp $vdd] [list t1 $vdd] {t1+ramp 0}]]]
        }
        GATE {
            return [list [pwl vreset_b reset_b 0 [list {50p 0} [list 50p+$fast $vdd]]] \
                [pwl vd d $vdd [list [list td $vdd] [list td+$fast 0]]] \
                [pwl vgate gate 0 [list {t0 0} [list t0+ramp $vdd] [list tg $vdd] \
                    {tg+ramp 0} {t1 0} [list t1+ramp $vdd]]]]
        }
        RESET_B {
            return [list "vd d 0 $vdd" "vgate gate 0 $vdd" \
                [pwl vreset_b reset_b $vdd [list [list t0 $vdd] {t0+ramp 0} {t1 0} \
                    [list t1+ramp $vdd]]]]
        }
    }
}

# Times of a delay-arc point, in s: the plain cells' timing, with room for
# the GATE arc's fall and D's change between its two rising edges
proc ::latch::arc_times {pin slew load} {
    lassign [::liberty::timing $slew $load] ramp width t0 t1 t2 step
    set times [dict create ramp $ramp width $width t0 $t0 t1 $t1 t2 $t2 step $step]
    if {$pin eq "GATE"} {
        set tg [expr {$t0 + $ramp + $width}]
        set td [expr {$tg + $ramp + 0.3e-9}]
        set t1 [expr {$td + 0.3e-9}]
        dict set times tg $tg
        dict set times td $td
        dict set times t1 $t1
        dict set times t2 [expr {$t1 + $ramp + $width}]
    }
    return $times
}

# Leakage of every state at an operating point, with the inputs held by DC
# sources; in the held states the nodeset on the storage node, the inverse of
# Q, selects the level
proc ::latch::leak_deck {cell corner} {
    set vdd [dict get $::liberty::corners $corner vdd]
    set lines [header $cell $corner "Latch leakage"]
    lappend lines ".param dlevel=0 glevel=0 rlevel=0 slevel=0" \
        "vd d 0 \{dlevel\}" "vgate gate 0 \{glevel\}" "vreset_b reset_b 0 \{rlevel\}" \
        ".nodeset v(xdut.[store_node $cell])=\{slevel\}" ".control"

    # a leakage current lies far below the default abstol
    lappend lines "option abstol=1e-16"
    set k 0
    foreach state [leak_states] {
        incr k
        foreach {param key} {dlevel D glevel GATE rlevel RESET_B} {
            lappend lines "alterparam $param=[expr {[dict get $state $key] ? $vdd : 0}]"
        }
        lappend lines "alterparam slevel=[expr {[dict get $state Q] ? 0 : $vdd}]" \
            "reset" "op" "let leak_$k = -i(vdd) * $vdd" \
            "echo \"leak $k \$&leak_$k \$&v(q)\"" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# One job per delay arc: every table point
proc ::latch::arc_deck {cell corner pin} {
    set vdd [dict get $::liberty::corners $corner vdd]
    set lines [header $cell $corner "Latch arc $pin to Q"]
    lappend lines ".param ramp=100p width=1n cl=1f t0=0.2n t1=2n t2=4n tg=1n td=1.5n" \
        {*}[arc_sources $pin $vdd] "cload q 0 \{cl\}" ".control"

    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set in [string tolower $pin]
    set slews $::liberty::slews
    set loads $::liberty::loads
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set times [arc_times $pin [lindex $slews $i] [lindex $loads $j]]
            set id ${pin}_${i}_$j
            foreach key {ramp width t0 t1 t2} {
                lappend lines "alterparam $key=[::liberty::fmt [dict get $times $key]]"
            }
            if {$pin eq "GATE"} {
                lappend lines "alterparam tg=[::liberty::fmt [dict get $times tg]]" \
                    "alterparam td=[::liberty::fmt [dict get $times td]]"
            }
            set step [dict get $times step]
            lappend lines "alterparam cl=[::liberty::fmt [expr {[lindex $loads $j] * 1e-12}]]" \
                "reset" "tran [::liberty::fmt [expr {$step / 10.0}]] [::liberty::fmt [dict get $times t2]] 0 [::liberty::fmt $step]"
            lappend lines {*}[arc_measures $pin $id $times $half $low $high]
            lappend lines "destroy all"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Measures of one arc point and the line that prints them: delays, slews,
# supply integrals over each Q edge's window and the pin's charge over each
# of its own edges
proc ::latch::arc_measures {pin id times half low high} {
    set in [string tolower $pin]
    set f ::liberty::fmt
    lassign [list [dict get $times t0] [dict get $times t1] [dict get $times t2]] t0 t1 t2
    switch -- $pin {
        D {
            set rise "trig v(d) val=$half rise=1 targ v(q) val=$half rise=1"
            set fall "trig v(d) val=$half fall=1 targ v(q) val=$half fall=1"
            set windows [list $t0 $t1 $t1 $t2]
            set charges [list $t0 $t1 $t1 $t2]
        }
        GATE {
            set rise "trig v(gate) val=$half rise=1 targ v(q) val=$half rise=1"
            set fall "trig v(gate) val=$half rise=2 targ v(q) val=$half fall=1"
            set tg [dict get $times tg]
            set windows [list $t0 $tg $t1 $t2]
            set charges [list $t0 $tg $tg [dict get $times td]]
        }
        RESET_B {
            set rise "trig v(reset_b) val=$half rise=1 targ v(q) val=$half rise=1"
            set fall "trig v(reset_b) val=$half fall=1 targ v(q) val=$half fall=1"
            set windows [list $t1 $t2 $t0 $t1]
            set charges [list $t1 $t2 $t0 $t1]
        }
    }
    lassign $windows rise_from rise_to fall_from fall_to
    lassign $charges qr_from qr_to qf_from qf_to
    set lines [list "meas tran dr_$id $rise" \
        "meas tran sr_$id trig v(q) val=$low rise=1 targ v(q) val=$high rise=1" \
        "meas tran df_$id $fall" \
        "meas tran sf_$id trig v(q) val=$high fall=1 targ v(q) val=$low fall=1" \
        "meas tran er_$id integ i(vdd) from=[$f $rise_from] to=[$f $rise_to]" \
        "meas tran ef_$id integ i(vdd) from=[$f $fall_from] to=[$f $fall_to]" \
        "meas tran qr_$id integ i(v$in) from=[$f $qr_from] to=[$f $qr_to]" \
        "meas tran qf_$id integ i(v$in) from=[$f $qf_from] to=[$f $qf_to]"]
    lappend lines "echo \"point $pin [lrange [split $id _] end-1 end] \$&dr_$id \$&df_$id \$&sr_$id \$&sf_$id \$&er_$id \$&ef_$id \$&qr_$id \$&qf_$id\""
    return $lines
}

# Search range of a constraint point, s: the pulses start from a width of
# zero, where the pulse only touches its 50% level
proc ::latch::span {rc rr} {
    return [expr {($rc + $rr) / 2.0 + 0.5e-9}]
}

# Sources of a constraint job.  Parameters: rc and rr, the full ramps of the
# constrained and the related pin, tg, the 50% point of GATE's fall (or of a
# pulse's second edge), and sep, the separation under test.
proc ::latch::constraint_sources {cell name side vdd} {
    variable constraints
    variable profiles
    variable setup_edge
    set c [dict get $constraints $name]
    set kind [dict get $c kind]
    set data [string tolower [dict get $profiles $cell data]]
    set held {}
    dict for {pin level} [dict get $side held] {
        lappend held "v[string tolower $pin] [string tolower $pin] 0 [expr {$level * $vdd}]"
    }
    set new [expr {[dict get $c edge] eq "rise" ? $vdd : 0}]
    set old [expr {$vdd - $new}]
    set gate_fall [edge tg rr $vdd 0]
    switch -- $kind {
        setup - hold {
            set at [expr {$kind eq "setup" ? "tg-sep" : "tg+sep"}]
            return [list {*}$held "vreset_b reset_b 0 $vdd" \
                [pwl vgate gate $vdd $gate_fall] \
                [pwl v$data $data $old [edge $at rc $old $new]]]
        }
        recovery - removal {
            set at [expr {$kind eq "recovery" ? "tg-sep" : "tg+sep"}]
            return [list {*}$held "v$data $data 0 $vdd" [pwl vgate gate $vdd $gate_fall] \
                [pwl vreset_b reset_b 0 [edge $at rc 0 $vdd]]]
        }
        pulse {
            # a trapezoid whose 50% points lie sep apart, or below a full ramp
            # the triangle that crosses 50% at the same two times
            set pin [dict get $c pin]
            set base [expr {$pin eq "GATE" ? 0 : $vdd}]
            set peak [expr {$vdd - $base}]
            set level "$base+($peak-$base)*min(1,(sep+rr)/(2*rr))"
            set pulse [list [list "tg-sep-rr/2" $base] [list "min(tg-sep+rr/2,tg-sep/2)" $level] \
                [list "max(tg-rr/2,tg-sep/2+1f)" $level] [list "tg+rr/2" $base]]
            if {$pin eq "GATE"} {
                return [list {*}$held "v$data $data 0 $vdd" \
                    [pwl vreset_b reset_b 0 [list {50p 0} [list 50p+$setup_edge $vdd]]] \
                    [pwl vgate gate 0 $pulse]]
            }
            return [list {*}$held "v$data $data 0 $vdd" \
                [pwl vgate gate $vdd [list [list 50p $vdd] [list 50p+$setup_edge 0]]] \
                [pwl vreset_b reset_b $vdd $pulse]]
        }
    }
    error "liberty: no constraint kind $kind"
}

# Slews of a cell's constraint tables (ns): the profile's, or every
# constraint slew
proc ::latch::slews_of {cell} {
    variable profiles
    variable constraint_slews
    if {[dict exists $profiles $cell slews]} {return [dict get $profiles $cell slews]}
    return $constraint_slews
}

# Points of a constraint job: {i j rc rr}, the constrained pin's slew index
# and the related pin's; a pulse has only its own slew
proc ::latch::constraint_points {cell name} {
    variable constraints
    set slews [slews_of $cell]
    set points {}
    set count [llength $slews]
    for {set i 0} {$i < $count} {incr i} {
        set rc [expr {[lindex $slews $i] * 1e-9 / 0.6}]
        if {[dict get $constraints $name kind] eq "pulse"} {
            lappend points [list $i 0 $rc $rc]
            continue
        }
        for {set j 0} {$j < $count} {incr j} {
            lappend points [list $i $j $rc [expr {[lindex $slews $j] * 1e-9 / 0.6}]]
        }
    }
    return $points
}

# One job per constraint: a bisection inside ngspice for every point.  The
# bracket is simulated first, and a bracket that does not hold is printed so
# that the parse fails.
proc ::latch::constraint_deck {cell corner name side} {
    variable constraints
    variable profiles
    variable steps
    variable settle_ns
    variable level_tolerance
    variable hold_tolerance
    variable pulse_delay_factor
    set vdd [dict get $::liberty::corners $corner vdd]
    set f ::liberty::fmt
    set profile [dict get $profiles $cell]
    set level [expr {[dict get $constraints $name expect] ^ [dict get $side invert]}]
    set expect [expr {$level ? $vdd : 0}]
    set out [dict get $side out]
    set tolerance [expr {$level_tolerance * $vdd}]
    set half [expr {$vdd / 2.0}]
    set holds [expr {[dict get $constraints $name kind] in {hold removal}}]
    set pulse [expr {[dict get $constraints $name kind] eq "pulse"}]

    set lines [header $cell $corner "Latch constraint $name"]
    lappend lines ".param rc=100p rr=100p tg=5n sep=0" {*}[constraint_sources $cell $name $side $vdd]
    foreach {node load} [dict get $profile loads] {
        lappend lines "c$node $node 0 [$f [expr {$load * 1e-12}]]"
    }
    lappend lines ".control" "option abstol=1e-12"
    foreach point [constraint_points $cell $name] {
        lassign $point i j rc rr
        set span [span $rc $rr]
        set low [expr {[dict get $constraints $name kind] eq "pulse" ? 0.0 : -$span}]
        set tg [expr {0.3e-9 + $span + $rc + $rr}]
        set stop [expr {$tg + $span + $rc + $settle_ns * 1e-9}]
        # Q's levels are judged, not its edges, so the step follows the
        # input ramps and the time step control finds the cell's own edges
        set step [expr {min(50e-12, max(2e-12, min($rc, $rr) / 25.0))}]
        set tran "tran [$f $step] [$f [expr {$stop + 0.1e-9}]] 0 [$f $step]"
        set judge [list \
            "meas tran qa find v($out) at=[$f [expr {$stop - 1e-9}]]" \
            "meas tran qb find v($out) at=[$f $stop]" \
            "let ok = (abs(qa - $expect) lt $tolerance) * (abs(qb - $expect) lt $tolerance)"]
        if {$holds} {
            set extreme [expr {$expect > 0 ? "min" : "max"}]
            lappend judge "meas tran qx $extreme v($out) from=0 to=[$f $stop]" \
                "let ok = ok * (abs(qx - $expect) lt [$f [expr {$hold_tolerance * $vdd}]])"
        }
        # a pulse's output must also cross 50% by its deadline: the wide
        # end of the range sets the delay from the opening edge (tg - sep)
        foreach separation {const.hi const.lo const.mid} {
            set lines_of($separation) {}
            if {$pulse} {
                set lines_of($separation) [list \
                    "let deadline = [$f $tg] - $separation + const.delay * $pulse_delay_factor" \
                    "let level_ok = ok" "let ok = 0" "meas tran qd find v($out) at=\$&deadline" \
                    "let ok = level_ok * (abs(qd - $expect) lt $half)"]
            }
        }
        lappend lines "setplot const" \
            "alterparam rc=[$f $rc]" "alterparam rr=[$f $rr]" "alterparam tg=[$f $tg]" \
            "let lo = [$f $low]" "let hi = [$f $span]" "let k = 0" \
            "let ok_high = -1" "let ok_low = -1" "let delay = -1"
        foreach {bound label} {hi high lo low} {
            set reference {}
            if {$pulse && $bound eq "hi"} {
                set reference [list "meas tran qt when v($out)=$half cross=1" \
                    "let const.delay = qt - ([$f $tg] - const.hi)"]
            }
            lappend lines "alterparam sep=\$&$bound" "reset" $tran {*}$judge {*}$reference \
                {*}$lines_of(const.$bound) "let const.ok_$label = ok" "destroy all"
        }
        lappend lines "echo \"bracket $name $i $j \$&ok_high \$&ok_low\"" \
            "while k < $steps" \
            "  setplot const" "  let mid = (lo + hi) / 2" "  alterparam sep=\$&mid" "  reset" \
            "  $tran" {*}[lmap line [concat $judge $lines_of(const.mid)] {string cat "  " $line}] \
            "  if ok" "    let const.hi = const.mid" "  else" "    let const.lo = const.mid" "  end" \
            "  destroy all" "  let const.k = const.k + 1" "end" \
            "echo \"constraint $name $i $j \$&hi \$&lo\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Hidden power: every input toggles with Q held
proc ::latch::hidden_deck {cell corner} {
    variable hidden
    variable hidden_load
    variable hidden_settle_ns
    variable constraint_slews
    set vdd [dict get $::liberty::corners $corner vdd]
    set header [header $cell $corner "Latch hidden power"]
    lappend header "cload q 0 [::liberty::fmt [expr {$hidden_load * 1e-12}]]"
    return [::events::deck $header [dict get $hidden starts] [dict get $hidden steps] \
        [::events::hidden_points hidden $constraint_slews [expr {$hidden_settle_ns * 1e-9}]] \
        [list ::events::hidden_measures [dict get $hidden measured]] $vdd]
}

# Leakage in W after each step of the hidden-power sequence, from the leakage
# per state in pW
proc ::latch::hidden_leaks {leak} {
    variable hidden
    set state [dict merge [dict get $hidden starts] {Q 0}]
    set leaks {}
    foreach step [dict get $hidden steps] {
        lassign $step pin level
        dict set state $pin $level
        if {![dict get $state RESET_B]} {
            dict set state Q 0
        } elseif {[dict get $state GATE]} {
            dict set state Q [dict get $state D]
        }
        lappend leaks [expr {[dict get $leak [when $state]] * 1e-12}]
    }
    return $leaks
}

# Jobs of the latch at a corner: {name deck}
proc ::latch::jobs {cell corner} {
    variable arcs
    variable constraints
    set jobs [list [list leak [leak_deck $cell $corner]]]
    foreach pin [dict keys $arcs] {
        lappend jobs [list arc_$pin [arc_deck $cell $corner $pin]]
    }
    lappend jobs {*}[constraint_jobs $cell $corner]
    lappend jobs [list hidden [hidden_deck $cell $corner]]
    return $jobs
}

# The constraint jobs of a cell: one per constraint and side
proc ::latch::constraint_jobs {cell corner} {
    variable constraints
    variable profiles
    set jobs {}
    foreach name [dict keys $constraints] {
        foreach side [dict get $profiles $cell sides] {
            lappend jobs [list $name[dict get $side suffix] [constraint_deck $cell $corner $name $side]]
        }
    }
    return $jobs
}

proc ::latch::numbers {line count cell} {
    set words [regexp -all -inline {\S+} $line]
    set values [lrange $words end-[expr {$count - 1}] end]
    if {[llength $words] < $count + 1} {error "liberty: $cell: unparsed line '$line'"}
    foreach value $values {
        if {![::jobs::finite $value]} {error "liberty: $cell: unparsed line '$line'"}
    }
    return $values
}

# Leakage in W per state index; the level of Q must be the state's
proc ::latch::parse_leak {text cell vdd} {
    variable level_tolerance
    ::jobs::converged $text "liberty: $cell"
    set states [leak_states]
    set result {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "leak"} continue
        lassign [numbers $line 3 $cell] k power q
        set k [expr {int($k)}]
        if {$k < 1 || $k > [llength $states]} {error "liberty: $cell: unparsed line '$line'"}
        set expect [expr {[dict get [lindex $states $k-1] Q] * $vdd}]
        if {abs($q - $expect) > $level_tolerance * $vdd} {
            error "liberty: $cell: leakage state $k has Q at $q V"
        }
        dict set result $k $power
    }
    for {set k 1} {$k <= [llength $states]} {incr k} {
        if {![dict exists $result $k]} {error "liberty: $cell: no leakage of state $k"}
    }
    return $result
}

# Arc points: {i j} -> {rise fall rise_slew fall_slew rise_supply
# fall_supply rise_charge fall_charge}
proc ::latch::parse_arc {text cell pin} {
    set result {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "point"} continue
        if {[lindex $line 1] ne $pin} {error "liberty: $cell: unparsed line '$line'"}
        dict set result [lrange $line 2 3] [numbers $line 8 $cell]
    }
    for {set i 0} {$i < [llength $::liberty::slews]} {incr i} {
        for {set j 0} {$j < [llength $::liberty::loads]} {incr j} {
            if {![dict exists $result [list $i $j]]} {
                error "liberty: $cell: no point $pin $i $j"
            }
        }
    }
    return $result
}

# Constraint points: {i j} -> least passing separation in s.  A bracket
# whose ends did not pass and fail is an error.
proc ::latch::parse_constraint {text cell name} {
    set result {}
    set brackets {}
    foreach line [split $text \n] {
        switch -- [lindex $line 0] {
            bracket {
                if {[lindex $line 1] ne $name || [llength $line] != 6} {
                    error "liberty: $cell: unparsed line '$line'"
                }
                lassign [lrange $line 4 5] high low
                if {$high != 1 || $low != 0} {
                    error "liberty: $cell: $name at [lrange $line 2 3] does not pass at the\
                        wide end of its range and fail at the narrow end ($high, $low)"
                }
                dict set brackets [lrange $line 2 3] 1
            }
            constraint {
                if {[lindex $line 1] ne $name} {error "liberty: $cell: unparsed line '$line'"}
                lassign [numbers $line 2 $cell] passing failing
                if {$passing < $failing} {error "liberty: $cell: unparsed line '$line'"}
                dict set result [lrange $line 2 3] $passing
            }
        }
    }
    foreach point [constraint_points $cell $name] {
        set key [lrange $point 0 1]
        if {![dict exists $brackets $key] || ![dict exists $result $key]} {
            error "liberty: $cell: no $name at $key"
        }
    }
    return $result
}

# Leakage per state in pW, by the when that the command gives each state,
# and their mean, from the leakage in W per state index
proc ::latch::leak_figures {measured states when} {
    set leak {}
    set total 0.0
    set k 0
    foreach state $states {
        incr k
        set power [expr {[dict get $measured $k] * 1e12}]
        dict set leak [{*}$when $state] $power
        set total [expr {$total + $power}]
    }
    return [dict create leak $leak cell_leakage [expr {$total / $k}]]
}

# Liberty figures of the latch at a corner from its job logs (dict job ->
# text): leakage per state in pW, per input its capacitances, the Q tables
# per arc in ns and pJ, and the constraint tables in ns
proc ::latch::figures {logs cell corner} {
    variable arcs
    variable constraints
    variable constraint_slews
    set vdd [dict get $::liberty::corners $corner vdd]

    set figures [leak_figures [parse_leak [dict get $logs leak] $cell $vdd] [leak_states] ::latch::when]
    set leak [dict get $figures leak]

    # final state of each Q edge, whose leakage is taken off its energy
    set after {rise "D&GATE&RESET_B" fall "!D&GATE&RESET_B"}
    set reset_after {rise "D&GATE&RESET_B" fall "D&GATE&!RESET_B"}
    dict for {pin arc} $arcs {
        set points [parse_arc [dict get $logs arc_$pin] $cell $pin]
        set final [expr {$pin eq "RESET_B" ? $reset_after : $after}]
        set tables {}
        for {set i 0} {$i < [llength $::liberty::slews]} {incr i} {
            set rows {}
            for {set j 0} {$j < [llength $::liberty::loads]} {incr j} {
                lassign [dict get $points [list $i $j]] rise fall rise_slew fall_slew \
                    rise_supply fall_supply
                set load [expr {[lindex $::liberty::loads $j] * 1e-12}]
                set times [arc_times $pin [lindex $::liberty::slews $i] [lindex $::liberty::loads $j]]
                dict with times {}
                # the RESET_B arc clears first and releases second
                switch -- $pin {
                    D {set windows [list [expr {$t1 - $t0}] [expr {$t2 - $t1}]]}
                    GATE {set windows [list [expr {$tg - $t0}] [expr {$t2 - $t1}]]}
                    RESET_B {set windows [list [expr {$t2 - $t1}] [expr {$t1 - $t0}]]}
                }
                lassign $windows rise_window fall_window
                # the supply current integrals are negative while it delivers
                set rise_energy [expr {-$rise_supply * $vdd
                    - [dict get $leak [dict get $final rise]] * 1e-12 * $rise_window
                    - $load * $vdd * $vdd}]
                set fall_energy [expr {-$fall_supply * $vdd
                    - [dict get $leak [dict get $final fall]] * 1e-12 * $fall_window}]
                dict lappend rows cell_rise [expr {$rise * 1e9}]
                dict lappend rows rise_transition [expr {$rise_slew * 1e9}]
                dict lappend rows rise_power [expr {$rise_energy * 1e12}]
                dict lappend rows cell_fall [expr {$fall * 1e9}]
                dict lappend rows fall_transition [expr {$fall_slew * 1e9}]
                dict lappend rows fall_power [expr {$fall_energy * 1e12}]
            }
            dict for {name row} $rows {dict lappend tables $name $row}
        }
        dict set figures arcs $pin $tables

        dict set figures pins $pin [::liberty::capacitances \
            [dict get $points $::liberty::capacitance_point] $vdd]
    }

    dict set figures hidden [::events::hidden_figures [dict get $logs hidden] $cell hidden \
        [dict get $::latch::hidden steps] [dict get $::latch::hidden measured] $constraint_slews \
        [expr {$::latch::hidden_settle_ns * 1e-9}] $vdd [hidden_leaks $leak]]

    dict set figures constraints [constraint_tables $logs $cell]
    dict set figures constraint_slews [slews_of $cell]
    return $figures
}

# Two dicts of constraint points merged, each point the larger
proc ::latch::largest {a b} {
    dict for {key value} $b {
        if {![dict exists $a $key] || $value > [dict get $a $key]} {
            dict set a $key $value
        }
    }
    return $a
}

# Every constraint's table in ns from the job logs: name -> rows, each
# point the largest over the sides
proc ::latch::constraint_tables {logs cell} {
    variable constraints
    variable profiles
    set tables {}
    dict for {name constraint} $constraints {
        set values {}
        foreach side [dict get $profiles $cell sides] {
            set job $name[dict get $side suffix]
            set values [largest $values [parse_constraint [dict get $logs $job] $cell $name]]
        }
        set rows {}
        set count [llength [slews_of $cell]]
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            foreach point [constraint_points $cell $name] {
                if {[lindex $point 0] == $i} {
                    lappend row [expr {[dict get $values [lrange $point 0 1]] * 1e9}]
                }
            }
            lappend rows $row
        }
        dict set tables $name $rows
    }
    return $tables
}

proc ::latch::constraint_table {indent name template rows slews pulse} {
    set pad [string repeat " " $indent]
    set slews [join $slews {, }]
    set lines [list "$pad$name ($template) \{" "$pad  index_1 (\"$slews\");"]
    if {!$pulse} {
        lappend lines "$pad  index_2 (\"$slews\");"
        set values [lmap row $rows {string cat "$pad    \"" [join [lmap v $row {::liberty::fmt $v}] {, }] "\""}]
    } else {
        set values [list "$pad    \"[join [lmap row $rows {::liberty::fmt [lindex $row 0]}] {, }]\""]
    }
    lappend lines "$pad  values ( \\" "[join $values ", \\\n"] \\" "$pad  );" "$pad\}"
    return [join $lines \n]
}

# Templates of the constraint tables over the given slews and of the hidden
# power, for the library header
proc ::latch::templates {slews} {
    variable constraint_slews
    set n [llength $slews]
    set slews [join $slews {, }]
    return [list \
        "  lu_table_template (constraint_${n}x$n) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" \
        "    index_1 (\"$slews\");" "    index_2 (\"$slews\");" "  \}" \
        "  lu_table_template (pulse_$n) \{" \
        "    variable_1 : constrained_pin_transition;" \
        "    index_1 (\"$slews\");" "  \}" \
        "  power_lut_template (passive_[llength $constraint_slews]) \{" \
        "    variable_1 : input_transition_time;" \
        "    index_1 (\"[join $constraint_slews {, }]\");" "  \}"]
}

# The internal_power group of an input pin whose toggle moves no output
proc ::latch::hidden_lines {figures pin when} {
    variable constraint_slews
    set p [dict get $figures hidden $pin]
    set lines [list "      internal_power () \{" "        when : \"$when\";"]
    foreach name {rise_power fall_power} {
        lappend lines "        $name (passive_[llength $constraint_slews]) \{" \
            "          index_1 (\"[join $constraint_slews {, }]\");" \
            "          values (\"[join [lmap v [dict get $p $name] {::liberty::fmt $v}] {, }]\");" \
            "        \}"
    }
    lappend lines "      \}"
    return $lines
}

# A timing group of constraints on a pin
proc ::latch::constraint_group {related type edges figures} {
    variable constraints
    set slews [dict get $figures constraint_slews]
    set n [llength $slews]
    set lines [list "      timing () \{" "        related_pin : \"$related\";" \
        "        timing_type : $type;"]
    dict for {edge name} $edges {
        set rows [dict get $figures constraints $name]
        set pulse [expr {[dict get $constraints $name kind] eq "pulse"}]
        set template [expr {$pulse ? "pulse_$n" : "constraint_${n}x$n"}]
        lappend lines [constraint_table 8 ${edge}_constraint $template $rows $slews $pulse]
    }
    lappend lines "      \}"
    return $lines
}

# Opening lines of an input pin, left open for its timing groups
proc ::latch::input_lines {figures pin extra} {
    set p [dict get $figures pins $pin]
    set lines [list "    pin ($pin) \{" "      direction : input;" {*}$extra]
    foreach key {capacitance rise_capacitance fall_capacitance} {
        lappend lines "      $key : [::liberty::fmt [dict get $p $key]];"
    }
    return $lines
}

# Lines of the latch cell in the library
proc ::latch::cell_lines {cell figures area} {
    variable arcs
    set lines [list "  cell ($cell) \{" "    area : $area;" \
        "    cell_footprint : \"dlhrq\";" \
        "    cell_leakage_power : [::liberty::fmt [dict get $figures cell_leakage]];"]
    dict for {state value} [dict get $figures leak] {
        lappend lines "    leakage_power () \{" "      value : [::liberty::fmt $value];" \
            "      when : \"$state\";" "    \}"
    }
    lappend lines "    latch (IQ, IQN) \{" "      enable : \"GATE\";" "      data_in : \"D\";" \
        "      clear : \"!RESET_B\";" "    \}"

    set when [dict get $::latch::hidden when]
    lappend lines {*}[input_lines $figures D {}] \
        {*}[constraint_group GATE setup_falling {rise setup_rise fall setup_fall} $figures] \
        {*}[constraint_group GATE hold_falling {rise hold_rise fall hold_fall} $figures] \
        {*}[hidden_lines $figures D [dict get $when D]] "    \}" \
        {*}[input_lines $figures GATE {"      clock : true;"}] \
        {*}[constraint_group GATE min_pulse_width {rise pulse_gate} $figures] \
        {*}[hidden_lines $figures GATE [dict get $when GATE]] "    \}" \
        {*}[input_lines $figures RESET_B {}] \
        {*}[constraint_group GATE recovery_falling {rise recovery} $figures] \
        {*}[constraint_group GATE removal_falling {rise removal} $figures] \
        {*}[constraint_group RESET_B min_pulse_width {fall pulse_reset} $figures] \
        {*}[hidden_lines $figures RESET_B [dict get $when RESET_B]] "    \}"

    lappend lines "    pin (Q) \{" "      direction : output;" "      function : \"IQ\";" \
        "      max_capacitance : [lindex $::liberty::loads end];"
    dict for {pin arc} $arcs {
        set tables [dict get $figures arcs $pin]
        lappend lines "      timing () \{" "        related_pin : \"$pin\";" \
            "        timing_sense : [dict get $arc sense];" \
            "        timing_type : [dict get $arc timing_type];"
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $tables $name]} {
                lappend lines [::liberty::table 8 $name delay_7x7 [dict get $tables $name]]
            }
        }
        lappend lines "      \}"
    }
    dict for {pin arc} $arcs {
        set tables [dict get $figures arcs $pin]
        lappend lines "      internal_power () \{" "        related_pin : \"$pin\";"
        foreach name {rise_power fall_power} {
            if {[dict exists $tables $name]} {
                lappend lines [::liberty::table 8 $name energy_7x7 [dict get $tables $name]]
            }
        }
        lappend lines "      \}"
    }
    lappend lines "    \}" "  \}"
    return $lines
}
