# ebtaper_slice: the pad control tile, one row of our cells at the pad pitch
#
# The instances are those of the slice schematic, from slice/sizes.tcl: the
# PGATE chain mirrored with its output stage at the left, the latch and the
# EN_N inverter, then the NGATE chain, with taps between these groups and at
# both ends, and fill out to both edges.  Each net runs on a Metal3 track
# above the cells with Metal2 drops to the Metal1 pins.  The inputs leave on
# Metal2 at the top edge (core side), PGATE and NGATE at the bottom edge (pad
# side), and VDD and VSS on Metal4 straps over every tap, joined by Metal5
# and Metal4 spines along the slice, the Metal5 ones being the supply
# pins.
set here [file dirname [file normalize [info script]]]
source [file join $here .. cells hv_draw.tcl]
source [file join $here sizing.tcl]

namespace eval ::slice {
    variable name ebtaper_slice
    variable tap ebtaper_tap
    variable fills {2 ebtaper_fill_2 1 ebtaper_fill_1}

    # placed instances: name -> {cell x mirror width}
    variable placed {}
    # row cell -> its LEF size and Metal1 pin rects
    variable lef {}
    # Metal3 tracks in use: index -> list of {x1 x2}
    variable busy {}
    # port shapes: net -> list of {layer x1 y1 x2 y2 class use}
    variable shapes {}
}

proc ::slice::v {args} {return [::hv::v {*}$args]}

# LEF of a row cell, read once
proc ::slice::lef_of {cell} {
    variable lef
    if {![dict exists $lef $cell]} {
        dict set lef $cell [::hv::lef_pins [file join [::hv::build_dir] lef $cell.lef] $cell]
    }
    return [dict get $lef $cell]
}

proc ::slice::width_of {cell} {
    return [lindex [dict get [lef_of $cell] size] 0]
}

# Metal1 rects of a pin of a placed instance, in slice coordinates
proc ::slice::pin_rects {instance pin} {
    variable placed
    variable y0
    lassign [dict get $placed $instance] cell x mirror width
    set pins [dict get [lef_of $cell] pins]
    if {![dict exists $pins $pin]} {error "slice: $cell has no Metal1 pin $pin"}
    set rects {}
    foreach rect [dict get $pins $pin] {
        lassign $rect x1 y1 x2 y2
        if {$mirror} {
            lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
        }
        lappend rects [list [expr {$x + $x1}] [expr {$y0 + $y1}] [expr {$x + $x2}] [expr {$y0 + $y2}]]
    }
    return $rects
}

proc ::slice::largest {rects} {
    set best ""
    set area -1
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set a [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$a > $area} {
            set area $a
            set best $rect
        }
    }
    return $best
}

# Where a Via1 may land on a pin: {x ylo yhi}.  A tall strip takes it at any
# height, an inverter's trunk at its middle height and at the end away from
# the input, an input pin at its centre.
proc ::slice::landing {instance pin} {
    set half [expr {[v via1 cut] / 2.0 + [v via1 metal1_end]}]
    lassign [largest [pin_rects $instance $pin]] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$pin ne "Y" || $y2 - $y1 > $x2 - $x1} {
        if {$pin ne "Y"} {return [list $xc $yc $yc]}
        return [list $xc [expr {$y1 + $half}] [expr {$y2 - $half}]]
    }
    set inside [expr {[v via1 cut] / 2.0 + [v via1 metal1_enclosure]}]
    lassign [largest [pin_rects $instance A]] ax1 - ax2
    if {abs(($ax1 + $ax2) / 2.0 - $x1) > abs(($ax1 + $ax2) / 2.0 - $x2)} {
        return [list [expr {$x1 + $inside}] $yc $yc]
    }
    return [list [expr {$x2 - $inside}] $yc $yc]
}

# Metal2 from y1 to y2 at x, at least the minimum area long
proc ::slice::drop {x y1 y2 {width ""}} {
    if {$width eq ""} {set width [v metal width]}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set least [expr {[v metal area] / $width}]
    if {$y2 - $y1 < $least} {
        set grow [expr {($least - ($y2 - $y1)) / 2.0}]
        set y1 [expr {$y1 - $grow}]
        set y2 [expr {$y2 + $grow}]
    }
    ::hv::wire metal2 $width $x $y1 $x $y2
}

proc ::slice::track_y {index} {
    variable y0
    return [expr {$y0 + $index * [v tracks metal3 pitch]}]
}

# First free track, nearest the input row first, for a Metal3 run from x1
# to x2; blocked is a list of {y1 y2 x1 x2} that no run may come near
proc ::slice::take_track {x1 x2 blocked} {
    variable busy
    variable tracks
    set pad [expr {[v via2 cut] / 2.0 + [v via2 metal3_end]}]
    set space [v metal space]
    set half [expr {[v metal width] / 2.0}]
    set a [expr {$x1 - $pad - $space}]
    set b [expr {$x2 + $pad + $space}]
    foreach index $tracks {
        set y [track_y $index]
        set free 1
        foreach run [expr {[dict exists $busy $index] ? [dict get $busy $index] : {}}] {
            lassign $run c d
            if {$a < $d && $c < $b} {set free 0}
        }
        foreach block $blocked {
            lassign $block by1 by2 bx1 bx2
            if {$y + $half + [v metal wide_space] > $by1 && $y - $half - [v metal wide_space] < $by2
                    && $a < $bx2 && $bx1 < $b} {set free 0}
        }
        if {$free} {
            dict lappend busy $index [list [expr {$x1 - $pad}] [expr {$x2 + $pad}]]
            return $index
        }
    }
    error "slice: no free Metal3 track from $x1 to $x2"
}

# One net on a Metal3 track, with a Via1, a Metal2 drop and a Via2 at every
# landing; returns the track's y
proc ::slice::route {net landings blocked} {
    set xs [lmap landing $landings {lindex $landing 0}]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set y [track_y [take_track $x1 $x2 $blocked]]
    foreach landing $landings {
        lassign $landing x ylo yhi
        set at [expr {min(max($y, $ylo), $yhi)}]
        ::hv::via 1 {*}[::hv::cut_box 1 $x $at]
        drop $x $at $y
        ::hv::via 2 {*}[::hv::cut_box 2 $x $y] y x
    }
    set pad [expr {[v via2 cut] / 2.0 + [v via2 metal3_end]}]
    ::hv::wire metal3 [v metal width] [expr {$x1 - $pad}] $y [expr {$x2 + $pad}] $y
    ::hv::text $net metal3 [expr {($x1 + $x2) / 2.0}] $y
    return $y
}

# Metal2 pins at the top edge over the drops {net x ...}: pin-wide squares
# from left to right, each moved off the last by the wide-metal space while
# it still covers its drop
proc ::slice::top_pins {drops} {
    variable height
    set w [v slice pin_width]
    set space [v metal wide_space]
    set last ""
    foreach {net x} [concat {*}[lsort -real -index 1 [lmap {n x} $drops {list $n $x}]]] {
        set x1 [expr {$x - $w / 2.0}]
        if {$last ne "" && $x1 < $last + $space} {set x1 [expr {$last + $space}]}
        if {$x1 + $w < $x + [v metal width] / 2.0} {
            error "slice: no room at the top edge for pin $net"
        }
        set last [expr {$x1 + $w}]
        ::hv::rect [v slice pin_layer] $x1 [expr {$height - $w}] $last $height
        shape $net [v slice pin_layer] $x1 [expr {$height - $w}] $last $height input signal
    }
}

# A port's shape, labelled at once: port make acts on every label under
# the box, so no other label may lie there yet
proc ::slice::shape {net args} {
    variable shapes
    dict lappend shapes $net $args
    ::hv::port_label $net {*}$args
}

# An input that leaves at the top edge from one landing, reached from a
# Metal3 track at y where one is given; returns {net x}
proc ::slice::input_pin {net landing {track ""}} {
    variable height
    lassign $landing x y
    if {$track eq ""} {
        ::hv::via 1 {*}[::hv::cut_box 1 $x $y]
        set track $y
    }
    drop $x [expr {min($y, $track)}] $height
    return [list $net $x]
}

# The output stage: a Via1 array on each trunk, a Metal3 bar joining the
# trunks, and one pin-wide Metal2 drop to the bottom edge; returns the band
# of the bar {y1 y2 x1 x2}
proc ::slice::output {net instances} {
    set w [v slice pin_width]
    set end1 [expr {[v via1 metal1_end] - [v via1 metal2_enclosure]}]
    set centres {}
    foreach instance $instances {
        lassign [largest [pin_rects $instance Y]] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lappend centres $x
        ::hv::via 1 [expr {$x - $w / 2.0}] [expr {$y1 + $end1}] [expr {$x + $w / 2.0}] [expr {$y2 - $end1}]
        if {[llength $instances] > 1} {
            ::hv::via 2 [expr {$x - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $w / 2.0}] y x
        }
    }
    set pin [lindex $centres [expr {([llength $centres] - 1) / 2}]]
    drop $pin 0 $y $w
    shape $net [v slice pin_layer] [expr {$pin - $w / 2.0}] 0 [expr {$pin + $w / 2.0}] $w output signal
    set left [tcl::mathfunc::min {*}$centres]
    set right [tcl::mathfunc::max {*}$centres]
    if {[llength $instances] > 1} {
        ::hv::wire metal3 $w $left $y $right $y
    }
    return [list [expr {$y - $w / 2.0}] [expr {$y + $w / 2.0}] [expr {$left - $w}] [expr {$right + $w}]]
}

# A strip of the slice's edge: the rails, the NWell and the oxide and pSD
# hints of a fill cell, width wide.  It is a cell of its own because Magic
# dropped one of two hint boxes drawn in the slice itself, where the edge
# strips meet the row cells read from GDS.
proc ::slice::edge_cell {cell width} {
    set height [v site height]
    set half [expr {[v rail width] / 2.0}]
    load $cell
    ::hv::rect [v rail layer] 0 [expr {-$half}] $width $half
    ::hv::rect [v rail layer] 0 [expr {$height - $half}] $width [expr {$height + $half}]
    ::hv::rect nwell 0 [v nwell bottom] $width [expr {$height + [v nwell above_top]}]
    property FIXED_BBOX "0 0 $width $height"
    property MASKHINTS_THKOX "0 0 $width $height"
    property MASKHINTS_PSD "0 [v nwell bottom] $width $height"
}

# Supply spines from edge to edge, VSS along the bottom and VDD along the
# top, so that the straps of a slice, and of abutted slices, are joined by
# more than the Metal1 rails.  The Metal4 spine lies under the Metal5 one
# at its outer edge and is narrower, which keeps Metal4 under the kit's
# 60% density.  Only the Metal5 spine is a pin: Magic's LEF writer clips a
# Metal4 pin that straps and vias touch, and no grid can reach the bank on
# Metal4, where both supplies cross it.
proc ::slice::spine_y {net {kind spine}} {
    variable height
    set width [v slice ${kind}_width]
    set margin [v slice spine_margin]
    if {$net eq [v rail ground]} {return [list $margin [expr {$margin + $width}]]}
    return [list [expr {$height - $margin - $width}] [expr {$height - $margin}]]
}

proc ::slice::spines {slice_width} {
    foreach net [list [v rail ground] [v rail power]] use {ground power} {
        lassign [spine_y $net lower_spine] y1 y2
        ::hv::rect [v slice lower_spine_layer] 0 $y1 $slice_width $y2
        lassign [spine_y $net] y1 y2
        ::hv::rect [v slice spine_layer] 0 $y1 $slice_width $y2
        shape $net [v slice spine_layer] 0 $y1 $slice_width $y2 inout $use

        # Via4 at both edges as well, so that the spines of a bank are
        # joined at its very ends, and its extraction has a node there
        set inset [v slice spine_margin]
        set width [v slice strap_width]
        spine_cuts $net $inset [expr {$inset + $width}]
        spine_cuts $net [expr {$slice_width - $inset - $width}] [expr {$slice_width - $inset}]
    }
}

# Via4 where a strap crosses its net's spine, as one contact that Magic
# fills with cuts, its end enclosure inside the spine
proc ::slice::spine_cuts {net x1 x2} {
    set end [v via4 metal5_end]
    lassign [spine_y $net] y1 y2
    ::hv::via 4 $x1 [expr {$y1 + $end}] $x2 [expr {$y2 - $end}] y x
}

# VDD and VSS straps over a tap, each joined to its rail by a via stack and
# to its spines by Via4.  A strap runs from its own edge of the slice across
# its spines, since a full-height strap would cross the other net's Metal4
# spine.
proc ::slice::straps {x width} {
    variable height
    variable y0
    set strap [v slice strap_width]
    set rows [list [v rail ground] $y0 [v rail power] [expr {$y0 + [v site height]}]]
    set k 0
    foreach {net y} $rows {
        set xc [expr {$x + $width * (1 + 2 * $k) / 4.0}]
        set x1 [expr {$xc - $strap / 2.0}]
        set x2 [expr {$xc + $strap / 2.0}]
        lassign [::hv::cut_box 1 $xc $y $strap] - ya - yb
        ::hv::via 1 $x1 $ya $x2 $yb x x
        ::hv::via 2 $x1 $ya $x2 $yb x x
        ::hv::via 3 $x1 $ya $x2 $yb x y
        lassign [spine_y $net] y1 y2
        if {$k} {set y2 $height} else {set y1 0}
        ::hv::rect [v slice strap_layer] $x1 $y1 $x2 $y2
        spine_cuts $net $x1 $x2
        incr k
    }
}

proc ::slice::main {} {
    variable name
    variable tap
    variable fills
    variable placed
    variable y0
    variable height
    variable tracks
    variable shapes

    set file [file join $::here sizes.tcl]
    if {[info exists ::env(EBTAPER_SIZES)] && $::env(EBTAPER_SIZES) ne ""} {
        set file $::env(EBTAPER_SIZES)
    }
    set sizes [::sizing::read_sizes $file]
    set items [::sizing::instances $sizes]
    set cells [lsort -unique [concat [lmap item $items {lindex $item 1}] $tap [dict values $fills]]]
    ::hv::begin_block $name $cells
    set ::hv::ports {D OE GATE RESET_B PGATE NGATE VDD VSS}

    # geometry from the template and the io LEF
    set width [v slice width]
    set edge [v slice edge]
    set site [v site width]
    set sites [expr {round(($width - 2 * $edge) / $site)}]
    if {abs($sites * $site + 2 * $edge - $width) > 1e-6} {
        error "slice: $width um is not $sites sites and two edges of $edge um"
    }
    set y0 [expr {[v rail width] / 2.0}]
    set height [expr {$y0 + [v site height] + [v nwell above_top]}]

    # row order: PGATE chain from its output stage, latch and inverter, NGATE
    # chain, each entry {instance cell mirror group}
    set pchain [lsort -decreasing -command {apply {{a b} {
        expr {[lindex $a 4] != [lindex $b 4] ? [lindex $a 4] - [lindex $b 4] : [lindex $a 5] - [lindex $b 5]}
    }}} [lsearch -all -inline -index 3 $items pgate]]
    set order {}
    foreach item $pchain {lappend order [list {*}[lrange $item 0 1] 1 pgate]}
    foreach group {"" ngate} {
        foreach item [lsearch -all -inline -index 3 $items $group] {
            lappend order [list {*}[lrange $item 0 1] 0 $group]
        }
    }

    # A tap at both ends and between the groups, so that no chain is split,
    # and inside a group wherever the run between taps would pass the pitch
    # that keeps every pmos within reach of the nearer tap's NWell tie.
    set pitch [expr {2 * ([v tap reach] - [v nwell margin])}]
    set row {}
    set run 0
    set taps 0
    set group -
    foreach entry $order {
        lassign $entry instance cell mirror within
        set w [width_of $cell]
        if {$w > $pitch} {error "slice: $cell is wider than the tap pitch $pitch um"}
        if {$within ne $group || $run + $w > $pitch} {
            lappend row [list xtap[incr taps] $tap 0]
            set run 0
            set group $within
        }
        lappend row [lrange $entry 0 2]
        set run [expr {$run + $w}]
    }
    lappend row [list xtap[incr taps] $tap 0]
    set used [expr {round([::tcl::mathop::+ {*}[lmap entry $row {width_of [lindex $entry 1]}]] / $site)}]
    if {$used > $sites} {error "slice: the cells take $used sites of $sites"}

    # fill out to both edges, half on each side
    set free [expr {$sites - $used}]
    set left {}
    set right {}
    foreach {side count} [list left [expr {$free / 2}] right [expr {$free - $free / 2}]] {
        set k 0
        foreach {size fill} $fills {
            while {$count >= $size} {
                lappend $side [list xfill_${side}[incr k] $fill 0]
                incr count -$size
            }
        }
    }

    set x $edge
    foreach entry [concat $left $row $right] {
        lassign $entry instance cell mirror
        set w [width_of $cell]
        ::hv::place $cell $instance $x $y0 $w $mirror
        dict set placed $instance [list $cell $x $mirror $w]
        set x [expr {$x + $w}]
    }

    # edge strips of rails, NWell, oxide and pSD, as in a fill cell
    set edge_cell ${name}_edge
    edge_cell $edge_cell $edge
    load $name
    ::hv::place $edge_cell xedge_left 0 $y0 $edge
    ::hv::place $edge_cell xedge_right [expr {$width - $edge}] $y0 $edge

    # supply straps over every tap, joined by the spines
    dict for {instance info} $placed {
        lassign $info cell x mirror w
        if {$cell eq $tap} {straps $x $w}
    }
    spines $width

    # Metal3 tracks whose drops stay a wide-metal space from the pins at both
    # edges, nearest the input row first
    set pitch [v tracks metal3 pitch]
    set reach [expr {max([v via2 cut] / 2.0 + [v via2 metal2_end],
                         [v metal area] / [v metal width] / 2.0) + [v metal wide_space]}]
    set pinw [v slice pin_width]
    set row_track [expr {round([::hv::input_y] / $pitch)}]
    set tracks {}
    for {set k 0} {[track_y $k] + $reach <= $height - $pinw} {incr k} {
        if {[track_y $k] - $reach >= $pinw} {lappend tracks $k}
    }
    set tracks [lsort -command [list apply {{row a b} {
        expr {abs($a - $row) != abs($b - $row) ? abs($a - $row) - abs($b - $row) : $a - $b}
    }} $row_track] $tracks]

    # each net's pins and landings
    set nets {}
    foreach item $items {
        lassign $item instance cell pins
        dict for {pin net} $pins {
            if {$net in {VDD VSS}} continue
            dict lappend nets $net [list $instance $pin]
        }
    }
    set landings {}
    dict for {net pins} $nets {
        dict set landings $net [lmap pin $pins {landing {*}$pin}]
    }
    set gate [lindex [lsearch -inline -index 3 $items pgate] 0]
    set d_input [lsearch -inline -index 0 [dict get $nets D] $gate]

    # the output stages, whose bars block the tracks near them, then the
    # inputs that leave at the top edge
    set blocked {}
    foreach chain {pgate ngate} {
        set out [dict get $sizes $chain output]
        lappend blocked [output $out [lmap pin [dict get $nets $out] {lindex $pin 0}]]
    }
    set drops {}
    foreach net {OE GATE RESET_B} {
        lappend drops {*}[input_pin $net [lindex [dict get $landings $net] 0]]
    }
    set d_track [route D [dict get $landings D] $blocked]
    lappend drops {*}[input_pin D [landing {*}$d_input] $d_track]
    top_pins $drops

    # the other nets, longest first
    set rest {}
    dict for {net spots} $landings {
        if {$net in {D OE GATE RESET_B PGATE NGATE}} continue
        set xs [lmap spot $spots {lindex $spot 0}]
        lappend rest [list $net [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
    }
    foreach entry [lsort -real -decreasing -index 1 $rest] {
        set net [lindex $entry 0]
        route $net [dict get $landings $net] $blocked
    }

    foreach net $::hv::ports {
        if {![dict exists $shapes $net]} {error "slice: port $net has no shape"}
    }

    ::hv::finish_block $width $height
}

::slice::main
