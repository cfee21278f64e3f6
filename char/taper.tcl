#!/usr/bin/env tclsh
# Taper bench of ebtaper_slice, run by signoff once per corner: D is driven
# by an ebtaper_inv_1 from a 100 ps ramp with the latch transparent and
# enabled, and both taper outputs carry their stated loads.  Prints each
# output's slower-edge delay, its error against the logical-effort prediction
# for the chain as built, its peak current into the load on each edge, and
# the time per D edge with both drivers on.
#
# usage: tclsh char/taper.tcl   (signoff sets SIGNOFF_CORNER, SIGNOFF_VDD,
#        SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)

source [file join [file dirname [file normalize [info script]]] jobs.tcl]
source [file join [file dirname [file normalize [info script]]] .. slice sizing.tcl]

namespace eval ::taper {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable study [file join $root char results effort.tcl]
    variable sizes [file join $root slice sizes.tcl]

    # input ramp 0 to 100%, the D edges, and the end of the run, in ns
    variable ramp_ps 100
    variable rise_ns 3.0
    variable fall_ns 8.0
    variable stop_ns 13.0
    variable step_ps 2

    # a driver counts as on past this gate drive, in V
    variable threshold 0.7
}

# Port order of a subcircuit in a netlist text
proc ::taper::ports {text cell} {
    set ports [::jobs::ports $text $cell]
    if {![llength $ports]} {error "taper: the netlist has no subcircuit $cell"}
    return [string toupper $ports]
}

# One instance line, nodes by port name
proc ::taper::instance {name cell order nodes} {
    set line $name
    foreach port $order {
        if {![dict exists $nodes $port]} {error "taper: no node for port $port of $cell"}
        append line " " [dict get $nodes $port]
    }
    return "$line $cell"
}

proc ::taper::deck {corner vdd header netlist driver sizes} {
    variable ramp_ps
    variable rise_ns
    variable fall_ns
    variable stop_ns
    variable step_ps
    variable threshold
    set text [::jobs::read_file $netlist]
    set lines [list "* Taper bench of ebtaper_slice at $corner" ".include $header" ".include $netlist"]
    if {$driver ne ""} {lappend lines ".include $driver"}
    set inv_text [expr {$driver eq "" ? $text : [::jobs::read_file $driver]}]
    set half [expr {$vdd / 2.0}]
    set on_p [expr {$vdd - $threshold}]
    set ramp [expr {$ramp_ps / 1000.0}]
    lappend lines "vdd vdd 0 $vdd" \
        "vin in 0 pwl(0 0 ${rise_ns}n 0 [expr {$rise_ns + $ramp}]n $vdd ${fall_ns}n $vdd [expr {$fall_ns + $ramp}]n 0)"
    # D falls as the ramp rises
    lappend lines [instance xdrv ebtaper_inv_1 [ports $inv_text ebtaper_inv_1] \
        {A in Y d VDD vdd VSS 0}]
    lappend lines [instance xdut ebtaper_slice [ports $text ebtaper_slice] \
        {D d OE vdd GATE vdd RESET_B vdd PGATE pgate NGATE ngate VDD vdd VSS 0}]
    # each load through a 0 V source that measures its current
    foreach output {pgate ngate} {
        lappend lines "v$output $output ${output}_load 0" \
            "c$output ${output}_load 0 [dict get $sizes $output load_pf]p"
    }
    lappend lines "* 1 while the PMOS and the NMOS driver are both on" \
        "bboth both 0 v = u($on_p - v(pgate)) * u(v(ngate) - $threshold)"
    foreach output {pgate ngate} {
        lappend lines ".meas tran ${output}_rise trig v(d) val=$half fall=1 targ v($output) val=$half rise=1"
        lappend lines ".meas tran ${output}_fall trig v(d) val=$half rise=1 targ v($output) val=$half fall=1"
        lappend lines ".meas tran ${output}_current_max max i(v$output)" \
            ".meas tran ${output}_current_min min i(v$output)"
    }
    set middle [expr {($rise_ns + $fall_ns) / 2.0}]
    lappend lines ".meas tran overlap_d_fall integ v(both) from=1n to=${middle}n" \
        ".meas tran overlap_d_rise integ v(both) from=${middle}n to=${stop_ns}n"
    lappend lines ".options method=gear num_threads=1" \
        ".tran 1p ${stop_ns}n 0 ${step_ps}p" ".end"
    return [join $lines \n]\n
}

# Measures of the run, in s
proc ::taper::measures {text} {
    set values [::jobs::measures $text \
        {pgate_rise pgate_fall ngate_rise ngate_fall overlap_d_fall overlap_d_rise
         pgate_current_max pgate_current_min ngate_current_max ngate_current_min} taper]
    dict for {name value} $values {
        if {[string match *_current_min $name]} {
            set bad [expr {$value >= 0}]
        } else {
            set bad [expr {$value < 0 || ($value == 0 && ![string match overlap_* $name])}]
        }
        if {$bad} {error "taper: $name is '$value'"}
    }
    return $values
}

# Printed figures from the measures and the predictions {pgate PS ngate PS}.
# The error is taken on the mean of the two edges, the delay that tau, g
# and p were fitted to; the delay figure is the slower edge.
proc ::taper::figures {values predicted} {
    set lines {}
    foreach output {pgate ngate} {
        set rise [dict get $values ${output}_rise]
        set fall [dict get $values ${output}_fall]
        set mean_ps [expr {($rise + $fall) / 2.0 * 1e12}]
        set expected [dict get $predicted $output]
        if {![::ebtaper::le::positive $expected]} {
            error "taper: no valid prediction for $output"
        }
        lappend lines [format "%s_rise_ns = %.4f" $output [expr {$rise * 1e9}]] \
            [format "%s_fall_ns = %.4f" $output [expr {$fall * 1e9}]] \
            [format "%s_delay_ns = %.4f" $output [expr {max($rise, $fall) * 1e9}]] \
            [format "%s_predicted_ns = %.4f" $output [expr {$expected / 1000.0}]] \
            [format "%s_error_pct = %.2f" $output [expr {abs($mean_ps - $expected) / $expected * 100.0}]] \
            [format "%s_peak_rise_ma = %.3f" $output [expr {[dict get $values ${output}_current_max] * 1e3}]] \
            [format "%s_peak_fall_ma = %.3f" $output [expr {-[dict get $values ${output}_current_min] * 1e3}]]
    }
    set overlap [expr {max([dict get $values overlap_d_fall], [dict get $values overlap_d_rise])}]
    lappend lines [format "overlap_d_fall_ps = %.1f" [expr {[dict get $values overlap_d_fall] * 1e12}]] \
        [format "overlap_d_rise_ps = %.1f" [expr {[dict get $values overlap_d_rise] * 1e12}]] \
        [format "overlap_ps = %.1f" [expr {$overlap * 1e12}]]
    return [join $lines \n]
}

# Logical-effort prediction in ps of each chain as built at a corner
proc ::taper::predictions {study sizes corner} {
    set figures [::sizing::study $study $corner]
    set result {}
    foreach output {pgate ngate} {
        set chain [dict get $sizes $output]
        set tau [::sizing::predict $figures [dict get $chain cells] [dict get $chain input] \
            [dict get $chain load_pf]]
        dict set result $output [expr {$tau * [dict get $figures tau]}]
    }
    return $result
}

proc ::taper::main {} {
    variable root
    variable study
    variable sizes
    ::jobs::bench_env taper
    set corner $::env(SIGNOFF_CORNER)
    set netlist $::env(SIGNOFF_NETLIST)
    set chains [::sizing::read_sizes $sizes]
    set predicted [predictions $study $chains $corner]

    # the layout's netlist holds the slice alone; the driver is then the
    # extracted inverter
    set driver ""
    if {![regexp -nocase -line {^\.subckt\s+ebtaper_inv_1\s} [::jobs::read_file $netlist]]} {
        set driver [file join $root build extracted ebtaper_inv_1.spice]
    }
    set dir [file join $::env(SIGNOFF_DIR) taper]
    file mkdir $dir
    set fd [open [file join $dir taper.sp] w]
    puts -nonewline $fd [deck $corner $::env(SIGNOFF_VDD) $::env(SIGNOFF_HEADER) $netlist $driver $chains]
    close $fd
    ::jobs::run [list $dir] taper.sp taper.log 1
    puts [figures [measures [::jobs::read_file [file join $dir taper.log]]] $predicted]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::taper::main} message]} {
        puts stderr $message
        exit 1
    }
}
