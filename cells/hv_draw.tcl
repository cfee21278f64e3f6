# Drawing procedures for the Ebtaper hv cells, sourced by each cell's Magic script
#
# A cell is a row of vertical poly columns crossing an nmos strip near VSS and
# a pmos strip near VDD.  Each strip is a list of contact columns and gates;
# positions follow from the column x and the rules in the template, so the
# cell scripts hold only their topology and device widths.

namespace eval ::hv {
    variable here [file dirname [file normalize [info script]]]
    variable cell ""
    variable t
    variable width 0
    variable height 0
    variable ports {}
}

proc ::hv::template_file {} {
    variable here
    if {[info exists ::env(EBTAPER_TEMPLATE)] && $::env(EBTAPER_TEMPLATE) ne ""} {
        return $::env(EBTAPER_TEMPLATE)
    }
    return [file join $here .. template hv_template.tcl]
}

proc ::hv::build_dir {} {
    variable here
    if {[info exists ::env(EBTAPER_BUILD)] && $::env(EBTAPER_BUILD) ne ""} {
        return [file normalize $::env(EBTAPER_BUILD)]
    }
    return [file normalize [file join $here .. build]]
}

# Template value by path, such as [v rules contact]
proc ::hv::v {args} {
    variable t
    return [dict get $t {*}$args]
}

# Snap to the manufacturing grid
proc ::hv::g {value} {
    set grid [v grid]
    return [expr {round($value / $grid) * $grid}]
}

proc ::hv::rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# New cell of a whole number of sites, with rails and NWell
proc ::hv::begin {name sites} {
    variable cell $name
    variable t
    variable width
    variable height
    variable ports {}

    source [template_file]
    set t [::ebtaper::template::load]
    set width [g [expr {$sites * [v site width]}]]
    set height [v site height]

    load $name
    select top cell
    erase
    snap internal

    set half [expr {[v rail width] / 2.0}]
    set metal [v rail layer]
    rect $metal 0 [expr {-$half}] $width $half
    rect $metal 0 [expr {$height - $half}] $width [expr {$height + $half}]
    rect nwell 0 [v nwell bottom] $width [expr {$height + [v nwell above_top]}]
}

# Supply ports on the rails; call after the signal ports so that the port
# order is the schematic's
proc ::hv::rail_ports {} {
    variable width
    variable height
    set half [expr {[v rail width] / 2.0}]
    port_label [v rail power] [v rail layer] 0 [expr {$height - $half}] \
        $width [expr {$height + $half}] inout power
    port_label [v rail ground] [v rail layer] 0 [expr {-$half}] \
        $width $half inout ground
}

proc ::hv::port_label {name layer x1 y1 x2 y2 class use} {
    variable ports
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make [expr {[llength $ports] + 1}]
    port class $class
    port use $use
    lappend ports $name
}

# Signal pin: a Metal1 shape with its port label
proc ::hv::pin {name class x1 y1 x2 y2} {
    rect [v pin layer] $x1 $y1 $x2 $y2
    port_label $name [v pin layer] $x1 $y1 $x2 $y2 $class signal
}

# Lowest nmos and highest pmos active edge.  The nmos keeps its poly end cap
# half a poly space from the cell edge, the pmos keeps the pSD that Magic
# grows around its gate inside the cell, and both keep their contacts' Metal1
# a Metal1 space from the rails.
proc ::hv::rail_clearance {} {
    return [expr {[v rail width] / 2.0 + [v rules metal1_space]
                  + [v rules metal1_end] - [v rules active_enclosure]}]
}

proc ::hv::nmos_bottom {} {
    return [g [expr {max([v thickox inset], [rail_clearance],
        [v rules poly_space] / 2.0 + [v rules poly_endcap])}]]
}

proc ::hv::pmos_top {} {
    variable height
    return [g [expr {$height - max([v thickox inset], [v psd hv_gate],
        [rail_clearance])}]]
}

# Active edges {nmos_bottom nmos_top pmos_bottom pmos_top} for the widths
proc ::hv::strip_edges {wn wp} {
    set nb [nmos_bottom]
    set pt [pmos_top]
    return [list $nb [expr {$nb + $wn}] [expr {$pt - $wp}] $pt]
}

# y of the input pins: the Metal1 track one below the NWell edge
proc ::hv::input_y {} {
    set track [v tracks metal1]
    return [expr {floor([v nwell bottom] / $track - 1) * $track}]
}

# Input pin: a poly contact at x, y on a gate column, under a Metal1 pin two
# Metal1 tracks tall
proc ::hv::input {name x y} {
    poly_contact $x $y
    set half [expr {[v pin width] / 2.0}]
    set tall [v tracks metal1]
    pin $name input [expr {$x - $half}] [expr {$y - $tall}] \
        [expr {$x + $half}] [expr {$y + $tall}]
}

# Gate pitch between two columns: what separates them on the nmos and on the
# pmos strip, each "contact" or "series"
proc ::hv::pitch {nsep psep} {
    set need [dict create \
        contact [expr {2 * [v rules contact_to_gate] + [v rules contact]}] \
        series [v rules poly_space]]
    return [g [expr {max([v length nmos] + [dict get $need $nsep],
                         [v length pmos] + [dict get $need $psep])}]]
}

# x of the first gate column, leaving an end contact and the oxide inset
proc ::hv::first_column {} {
    return [g [expr {[v thickox inset] + [end_region]}]]
}

proc ::hv::end_region {} {
    return [expr {[v rules active_enclosure] + [v rules contact]
                  + [v rules contact_to_gate]}]
}

# One diffusion strip.  kind is n or p, y1 and y2 its active edges, columns
# the x of each gate column, items a list such as {c VSS g 0 c Y}: a contact
# column on a net, or a gate on column index.  Returns a dict net -> list of
# contact x ranges.
proc ::hv::strip {kind y1 y2 columns items} {
    variable width
    set length [v length [expr {$kind eq "n" ? "nmos" : "pmos"}]]
    set diff [expr {$kind eq "n" ? "hvndiff" : "hvpdiff"}]
    set cont [expr {$kind eq "n" ? "hvndc" : "hvpdc"}]
    set c [v rules contact]
    set cg [v rules contact_to_gate]
    set enc [v rules active_enclosure]

    set contacts {}
    set left ""
    set right ""
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i 2} {
        set what [lindex $items $i]
        set arg [lindex $items $i+1]
        if {$what eq "g"} {
            set x [lindex $columns $arg]
            if {$left eq ""} {set left $x}
            set right [expr {$x + $length}]
            continue
        }
        set before [expr {$i > 0 ? [lindex $items $i-1] : ""}]
        set after [expr {$i + 3 < $count ? [lindex $items $i+3] : ""}]
        if {$before ne "" && $after ne ""} {
            set gap1 [expr {[lindex $columns $before] + $length}]
            set gap2 [lindex $columns $after]
            set x1 [expr {($gap1 + $gap2 - $c) / 2.0}]
            if {$x1 - $gap1 < $cg - 1e-6} {
                error "$kind strip: columns $before and $after too close for a contact"
            }
        } elseif {$after ne ""} {
            set x1 [expr {[lindex $columns $after] - $cg - $c}]
            set left [expr {$x1 - $enc}]
        } else {
            set x1 [expr {[lindex $columns $before] + $length + $cg}]
            set right [expr {$x1 + $c + $enc}]
        }
        dict lappend contacts $arg [list [g $x1] [g [expr {$x1 + $c}]]]
    }

    set inset [v thickox inset]
    if {$left < $inset - 1e-6 || $right > $width - $inset + 1e-6} {
        error "$kind strip from $left to $right leaves the oxide inset of $inset"
    }
    rect $diff $left $y1 $right $y2

    # contact columns, Metal1 past the cut in y for M1.c1
    set m1end [v rules metal1_end]
    dict for {net ranges} $contacts {
        foreach range $ranges {
            lassign $range x1 x2
            rect $cont $x1 [expr {$y1 + $enc}] $x2 [expr {$y2 - $enc}]
            rect metal1 $x1 [expr {$y1 + $enc - $m1end}] $x2 [expr {$y2 - $enc + $m1end}]
        }
    }
    return $contacts
}

# Gate column from the nmos strip to the pmos strip: nmos length below the
# NWell edge, pmos length above it, left edges aligned
proc ::hv::column {x ybottom ytop} {
    set cap [v rules poly_endcap]
    set mid [v nwell bottom]
    rect poly $x [expr {$ybottom - $cap}] [expr {$x + [v length nmos]}] $mid
    rect poly $x $mid [expr {$x + [v length pmos]}] [expr {$ytop + $cap}]
}

# Poly contact centred at x, y, with Metal1 past the cut in y
proc ::hv::poly_contact {x y} {
    set half [expr {[v rules contact] / 2.0}]
    set pad [expr {$half + [v rules poly_enclosure]}]
    set m1 [expr {$half + [v rules metal1_end]}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $half}] [expr {$y - $m1}] [expr {$x + $half}] [expr {$y + $m1}]
}

# Metal1 over each contact column of net from ya to yb, as to a rail
proc ::hv::strap {contacts net ya yb} {
    foreach range [dict get $contacts $net] {
        lassign $range x1 x2
        rect metal1 $x1 $ya $x2 $yb
    }
}

# Cell box, oxide and pSD hints, LEF properties; write GDS, LEF and .mag,
# then the marker that the Makefile looks for.  A cell with an NWell tie
# takes no pSD hint.
proc ::hv::finish {{class CORE} {psd 1}} {
    variable cell
    variable width
    variable height

    set box "0 0 $width $height"
    property FIXED_BBOX $box
    property MASKHINTS_THKOX $box
    if {$psd && [v psd source] eq "hint"} {
        property MASKHINTS_PSD "0 [v nwell bottom] $width $height"
    }
    property LEFclass $class
    property LEFsite [v site name]
    property LEFsymmetry "X Y"

    set build [build_dir]
    foreach folder {gds lef mag} {
        file mkdir [file join $build $folder]
    }
    gds write [file join $build gds $cell.gds]
    lef write [file join $build lef $cell.lef]
    cd [file join $build mag]
    save $cell
    puts "EBTAPER LAYOUT DONE $cell"
}
