# Input sequences of the characterisation decks.  A sequence is a list of
# steps {pin level ramp}, where ramp is "slew" for the table point's ramp or
# "fast" for an edge that only sets up a state.  Every pin with a step is a
# PWL source whose edges start at parameters e1, e2, ..., so that one deck
# serves every table point through alterparam.  A step's window runs from
# its start to the start of the next step, or to the end of the run.

namespace eval ::events {
    # full ramp of a fast edge, s
    variable fast 20e-12
}

proc ::events::ramp {step ramp} {
    variable fast
    return [expr {[lindex $step 2] eq "slew" ? $ramp : $fast}]
}

# Source lines; starts gives every pin's level before the first step
proc ::events::sources {starts steps vdd} {
    variable fast
    set corners {}
    set now $starts
    set k 0
    foreach step $steps {
        lassign $step pin level kind
        incr k
        if {![dict exists $now $pin]} {error "events: step $k moves $pin, which has no start"}
        set full [expr {$kind eq "slew" ? "ramp" : [::liberty::fmt $fast]}]
        dict lappend corners $pin [list e$k [expr {[dict get $now $pin] * $vdd}]] \
            [list e$k+$full [expr {$level * $vdd}]]
        dict set now $pin $level
    }
    set lines {}
    dict for {pin level} $starts {
        set node [string tolower $pin]
        if {[dict exists $corners $pin]} {
            lappend lines [::latch::pwl v$node $node [expr {$level * $vdd}] [dict get $corners $pin]]
        } else {
            lappend lines "v$node $node 0 [expr {$level * $vdd}]"
        }
    }
    return $lines
}

# Start of every step and the end of the run, s: each step takes its ramp
# and then the settling time
proc ::events::times {steps ramp settle start} {
    set starts {}
    set t $start
    foreach step $steps {
        lappend starts $t
        set t [expr {$t + [ramp $step $ramp] + $settle}]
    }
    return [list $starts $t]
}

# The parameter line of a deck, and the alterparam lines of one point
proc ::events::parameters {steps} {
    set values [list ramp=100p]
    for {set k 1} {$k <= [llength $steps]} {incr k} {lappend values e$k=${k}n}
    return ".param [join $values { }]"
}

proc ::events::alter {ramp starts} {
    set lines [list "alterparam ramp=[::liberty::fmt $ramp]"]
    set k 0
    foreach start $starts {
        lappend lines "alterparam e[incr k]=[::liberty::fmt $start]"
    }
    return $lines
}

# Measure lines, each printed as "m ID NAME VALUE": the 50% delay from a
# pin's edge to an output's, the output's 20-80% slew, and the integral of a
# source's current over a window
proc ::events::delay {name pin pin_edge out out_edge at vdd} {
    set half [expr {$vdd / 2.0}]
    set at [::liberty::fmt $at]
    return "meas tran $name trig v([string tolower $pin]) val=$half td=$at $pin_edge=1\
        targ v([string tolower $out]) val=$half td=$at $out_edge=1"
}

proc ::events::slew {name out edge at vdd} {
    set node v([string tolower $out])
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set at [::liberty::fmt $at]
    if {$edge eq "rise"} {
        return "meas tran $name trig $node val=$low td=$at rise=1 targ $node val=$high td=$at rise=1"
    }
    return "meas tran $name trig $node val=$high td=$at fall=1 targ $node val=$low td=$at fall=1"
}

proc ::events::integral {name source from to} {
    return "meas tran $name integ i($source) from=[::liberty::fmt $from] to=[::liberty::fmt $to]"
}

proc ::events::echo {id names} {
    return [lmap name $names {string cat "echo \"m $id $name \$&$name\""}]
}

# Printed measures of a log: id -> name -> value; every value finite
proc ::events::parse {text who} {
    set result {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "m"} continue
        if {[llength $line] != 4 || ![::jobs::finite [lindex $line 3]]} {
            error "liberty: $who: unparsed line '$line'"
        }
        dict set result [lindex $line 1] [lindex $line 2] [lindex $line 3]
    }
    return $result
}

# The named measures of one id, or an error naming the first one missing
proc ::events::values {measures id names who} {
    set result {}
    foreach name $names {
        if {![dict exists $measures $id $name]} {error "liberty: $who: no $name at $id"}
        lappend result [dict get $measures $id $name]
    }
    return $result
}

# A deck that runs every point of one job.  header: the deck's opening
# lines, loads included; each point is {id ramp settle step alters}, where
# alters are further alterparam lines; measure is a command prefix called
# with the id, the steps' starts and the end of the run, which returns
# {lines names}.
proc ::events::deck {header starts steps points measure vdd} {
    set lines $header
    lappend lines [parameters $steps] {*}[sources $starts $steps $vdd] ".control" \
        "option abstol=1e-12"
    foreach point $points {
        lassign $point id ramp settle step alters
        lassign [times $steps $ramp $settle 0.2e-9] starts end
        lappend lines {*}[alter $ramp $starts] {*}$alters "reset" \
            "tran [::liberty::fmt [expr {$step / 10.0}]] [::liberty::fmt $end] 0 [::liberty::fmt $step]"
        lassign [{*}$measure $id $starts $end] measures names
        lappend lines {*}$measures {*}[echo $id $names] "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]
}

# Window of step k (from 1): its start and the next step's, or the end
proc ::events::window {starts end k} {
    set from [lindex $starts $k-1]
    set to [expr {$k < [llength $starts] ? [lindex $starts $k] : $end}]
    return [list $from $to]
}

# Hidden power: measures of the supply and of the pin's source over the
# window of each step in measured, a dict k -> {pin edge}
proc ::events::hidden_measures {measured id starts end} {
    set lines {}
    set names {}
    dict for {k what} $measured {
        lassign $what pin edge
        lassign [window $starts $end $k] from to
        set base h_[string tolower $pin]_$edge
        lappend lines [integral ${base}_supply vdd $from $to] \
            [integral ${base}_charge v[string tolower $pin] $from $to]
        lappend names ${base}_supply ${base}_charge
    }
    return [list $lines $names]
}

# Time step of a point whose output edges are left to ngspice's own step
# control: it follows the input ramp
proc ::events::step {ramp} {
    return [expr {min(50e-12, max(2e-12, $ramp / 25.0))}]
}

# Points of a hidden-power job, one per slew (ns)
proc ::events::hidden_points {job slews settle} {
    set points {}
    set i 0
    foreach slew $slews {
        set ramp [expr {$slew * 1e-9 / 0.6}]
        lappend points [list ${job}_$i $ramp $settle [step $ramp] {}]
        incr i
    }
    return $points
}

# Hidden energies from a hidden-power log: pin -> {rise_power {per slew}
# fall_power {...} rise_capacitance {...} fall_capacitance {...}} in pJ and
# pF.  leaks holds the leakage in W after each step, which is taken off the
# supply's energy over that step's window.
proc ::events::hidden_figures {text who job steps measured slews settle vdd leaks} {
    set measures [parse $text $who]
    set result {}
    set i 0
    foreach slew $slews {
        set ramp [expr {$slew * 1e-9 / 0.6}]
        lassign [times $steps $ramp $settle 0.2e-9] starts end
        dict for {k what} $measured {
            lassign $what pin edge
            set base h_[string tolower $pin]_$edge
            lassign [values $measures ${job}_$i [list ${base}_supply ${base}_charge] $who] supply charge
            lassign [window $starts $end $k] from to
            # the supply's integral is negative while it delivers, and the
            # pin's source charges the pin with a negative current
            set energy [expr {(-$supply * $vdd - [lindex $leaks $k-1] * ($to - $from)) * 1e12}]
            set capacitance [expr {($edge eq "rise" ? -$charge : $charge) / $vdd * 1e12}]
            dict lappend result $pin ${edge}_power $energy
            dict lappend result $pin ${edge}_capacitance $capacitance
        }
        incr i
    }
    # dict lappend keeps a flat list per key; regroup it per pin
    set figures {}
    dict for {pin values} $result {
        dict for {name value} [regroup $values] {dict set figures $pin $name $value}
    }
    return $figures
}

# {a 1 b 2 a 3 b 4} -> {a {1 3} b {2 4}}
proc ::events::regroup {pairs} {
    set result {}
    foreach {name value} $pairs {dict lappend result $name $value}
    return $result
}
