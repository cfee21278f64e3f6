# Bank of N slices at the pad pitch between two end caps, run in Magic by
# tools/layout.tcl, which passes the cell name, N and, for a bank that a bench
# feeds at one end of its bars, that end (left or right).
#
# Slice k sits at k pitches from the left end cap, so that it lines up with
# pad k of the ring, and its pins become bit k of the bank's buses.  The
# slice and the end cap are read from their GDS, whose mask hints a .mag
# would lose.  Every pin shape is drawn again in the bank over the slice's,
# so that the bank's LEF shows it under the bus name.
set here [file dirname [file normalize [info script]]]
source [file join $here .. cells hv_draw.tcl]

namespace eval ::tiler {
    variable slice ebtaper_slice
    variable endcap ebtaper_endcap

    # the slice's signal pins on Metal2 and its supply pins, the spines, on
    # Metal5
    variable signals {D OE GATE RESET_B PGATE NGATE}
    variable supplies {VDD VSS}
}

proc ::tiler::v {args} {return [::hv::v {*}$args]}

proc ::tiler::main {} {
    variable slice
    variable endcap
    variable signals
    variable supplies
    set arguments [expr {[info exists ::env(EBTAPER_ARGS)] ? $::env(EBTAPER_ARGS) : ""}]
    lassign $arguments count end
    if {![string is integer -strict $count] || $count < 1 || [llength $arguments] > 2
            || $end ni {"" left right}} {
        error "tiler: give the number of slices, a whole number of at least 1, and optionally\
            the end of the bars that carries their labels, left or right"
    }
    set name $::env(EBTAPER_CELL)

    ::hv::begin_block $name [list $slice $endcap]
    set lef [file join [::hv::build_dir] lef]
    set slice_pins [::hv::lef_pins [file join $lef $slice.lef] $slice Metal2]
    set spine_pins [::hv::lef_pins [file join $lef $slice.lef] $slice Metal5]
    set cap_size [dict get [::hv::lef_pins [file join $lef $endcap.lef] $endcap] size]

    # geometry: the pitch from the io LEF, the slice's size from its LEF
    set pitch [v slice width]
    lassign [dict get $slice_pins size] slice_width height
    if {abs($slice_width - $pitch) > 1e-6} {
        error "tiler: the slice is $slice_width um wide, the pad pitch $pitch um"
    }
    set cap [lindex $cap_size 0]
    set y0 [expr {[v rail width] / 2.0}]
    set width [expr {2 * $cap + $count * $pitch}]

    # ports in bus order, bit 0 first, then the supplies
    set ::hv::ports {}
    foreach pin $signals {
        for {set k 0} {$k < $count} {incr k} {lappend ::hv::ports "$pin\[$k\]"}
    }
    lappend ::hv::ports {*}$supplies

    ::hv::place $endcap xcap_left 0 $y0 $cap
    for {set k 0} {$k < $count} {incr k} {
        ::hv::place $slice xslice$k [expr {$cap + $k * $pitch}] 0 $pitch
    }
    ::hv::place $endcap xcap_right [expr {$cap + $count * $pitch}] $y0 $cap 1

    # bit k's pins over slice k's
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$cap + $k * $pitch}]
        foreach pin $signals {
            set rects [dict get [dict get $slice_pins pins] $pin]
            set class [expr {$pin in {PGATE NGATE} ? "output" : "input"}]
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                ::hv::rect metal2 [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
                ::hv::port_label "$pin\[$k\]" metal2 [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2 \
                    $class signal
            }
        }
    }

    # the slices' spines, which abut into one bar of each supply
    foreach pin $supplies {
        set use [expr {$pin eq "VDD" ? "power" : "ground"}]
        set rects [dict get [dict get $spine_pins pins] $pin]
        if {[llength $rects] != 1} {error "tiler: the slice has no one $pin spine"}
        lassign [lindex $rects 0] x1 y1 x2 y2
        set x1 [expr {$cap + $x1}]
        set x2 [expr {$cap + ($count - 1) * $pitch + $x2}]
        ::hv::rect metal5 $x1 $y1 $x2 $y2
        puts "EBTAPER BAR $pin $x1 $y1 $x2 $y2"

        # a label one grid step long at one end puts the port's node there
        set step [v grid]
        switch -- $end {
            left {set x2 [expr {$x1 + $step}]}
            right {set x1 [expr {$x2 - $step}]}
        }
        ::hv::port_label $pin metal5 $x1 $y1 $x2 $y2 inout $use
    }

    ::hv::finish_block $width $height
}

::tiler::main
