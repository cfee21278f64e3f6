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
    if {$name ni $ports} {lappend ports $name}
    port make [expr {[lsearch -exact $ports $name] + 1}]
    port class $class
    port use $use
}

# Label of a net that is no port, at a point
proc ::hv::text {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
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
    set track [v tracks metal1 pitch]
    return [expr {floor([v nwell bottom] / $track - 1) * $track}]
}

# x of the Metal2 track nearest x
proc ::hv::track_x {x} {
    set pitch [v tracks metal2 pitch]
    set offset [v tracks metal2 offset]
    return [g [expr {$offset + round(($x - $offset) / $pitch) * $pitch}]]
}

# Input pin: a poly contact at x, y on a gate column, under a Metal1 pin two
# Metal1 tracks tall, centred on the contact or with its left edge at left
proc ::hv::input {name x y {left ""}} {
    poly_contact $x $y
    set width [v pin width]
    if {$left eq ""} {set left [expr {$x - $width / 2.0}]}
    set tall [v tracks metal1 pitch]
    pin $name input $left [expr {$y - $tall}] [expr {$left + $width}] [expr {$y + $tall}]
}

# Gate pitch between two columns: what separates them on the nmos and on the
# pmos strip, each "contact", "series" or "break" (two end contacts on
# separate actives).  Gates in series on one active keep the thick-oxide gate
# space (Gat.b1), which is wider than the plain poly space.
proc ::hv::pitch {nsep psep} {
    set need [dict create \
        contact [expr {2 * [v rules contact_to_gate] + [v rules contact]}] \
        series [v rules gate_space] \
        break [expr {2 * [end_region] + [v rules active_space]}]]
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
# column on a net, or a gate on column index.  A gate given as {index width}
# is narrower than the strip and keeps the strip's rail-side edge (the bottom
# of an nmos, the top of a pmos).  Returns a dict net -> list of contact
# ranges {x1 x2 y1 y2}, the x of the cut and the y of its Metal1.
proc ::hv::strip {kind y1 y2 columns items} {
    variable width
    set length [v length [expr {$kind eq "n" ? "nmos" : "pmos"}]]
    set diff [expr {$kind eq "n" ? "hvndiff" : "hvpdiff"}]
    set cont [expr {$kind eq "n" ? "hvndc" : "hvpdc"}]
    set c [v rules contact]
    set cg [v rules contact_to_gate]
    set enc [v rules active_enclosure]
    set full [expr {$y2 - $y1}]

    set cuts {}
    set regions {}
    set stepped 0
    set left ""
    set right ""
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i 2} {
        set what [lindex $items $i]
        set arg [lindex $items $i+1]
        if {$what eq "g"} {
            lassign $arg index w
            if {$w eq ""} {set w $full}
            if {$w > $full + 1e-6} {
                error "$kind strip: gate on column $index is wider than the strip"
            }
            if {abs($w - $full) > 1e-6} {set stepped 1}
            set x [lindex $columns $index]
            if {$left eq ""} {set left $x}
            set right [expr {$x + $length}]
            lappend regions [list $x $right $w]

            # series neighbour shares the diffusion between the gates
            set next [expr {$i + 2 < $count ? [lindex $items $i+2] : ""}]
            if {$next eq "g"} {
                set other [lindex $items $i+3 0]
                if {abs([gate_width [lindex $items $i+3] $full] - $w) > 1e-6} {
                    error "$kind strip: series gates on columns $index and $other differ in width"
                }
                lappend regions [list $right [lindex $columns $other] $w]
            }
            continue
        }
        set before [expr {$i > 0 ? [lindex $items $i-1 0] : ""}]
        set after [expr {$i + 3 < $count ? [lindex $items $i+3 0] : ""}]
        set wbefore [gate_width [lindex $items $i-1] $full]
        set wafter [gate_width [lindex $items $i+3] $full]
        if {$before ne "" && $after ne ""} {
            set gap1 [expr {[lindex $columns $before] + $length}]
            set gap2 [lindex $columns $after]
            set x1 [expr {($gap1 + $gap2 - $c) / 2.0}]
            if {$x1 - $gap1 < $cg - 1e-6} {
                error "$kind strip: columns $before and $after too close for a contact"
            }
            set w [expr {min($wbefore, $wafter)}]
            lappend regions [list $gap1 $gap2 $w]

            # the wider side steps down a poly-to-active space before the
            # narrower gate, so the cut stays within the narrower width
            set gap [v rules poly_to_active]
            if {$wbefore > $wafter + 1e-6} {
                lappend regions [list $gap1 [expr {$gap2 - $gap}] $wbefore]
            } elseif {$wafter > $wbefore + 1e-6} {
                lappend regions [list [expr {$gap1 + $gap}] $gap2 $wafter]
            }
        } elseif {$after ne ""} {
            set x1 [expr {[lindex $columns $after] - $cg - $c}]
            set left [expr {$x1 - $enc}]
            set w $wafter
            lappend regions [list $left [lindex $columns $after] $w]
        } else {
            set x1 [expr {[lindex $columns $before] + $length + $cg}]
            set right [expr {$x1 + $c + $enc}]
            set w $wbefore
            lappend regions [list [expr {$x1 - $cg}] $right $w]
        }
        lappend cuts $arg [g $x1] [g [expr {$x1 + $c}]] $w
    }

    set inset [v thickox inset]
    if {$left < $inset - 1e-6 || $right > $width - $inset + 1e-6} {
        error "$kind strip from $left to $right leaves the oxide inset of $inset"
    }
    if {$stepped} {
        foreach region $regions {
            lassign $region x1 x2 w
            lassign [strip_span $kind $y1 $y2 $w] ya yb
            rect $diff $x1 $ya $x2 $yb
        }
    } else {
        rect $diff $left $y1 $right $y2
    }

    # contact columns, Metal1 past the cut in y for M1.c1
    set m1end [v rules metal1_end]
    set contacts {}
    foreach {net x1 x2 w} $cuts {
        lassign [strip_span $kind $y1 $y2 $w] ya yb
        dict lappend contacts $net [list $x1 $x2 [g [expr {$ya + $enc - $m1end}]] \
            [g [expr {$yb - $enc + $m1end}]]]
    }
    dict for {net ranges} $contacts {
        foreach range $ranges {
            lassign $range x1 x2 ya yb
            rect $cont $x1 [expr {$ya + $m1end}] $x2 [expr {$yb - $m1end}]
            rect metal1 $x1 $ya $x2 $yb
        }
    }
    return $contacts
}

# Width of a strip item that is a gate, {index} or {index width}
proc ::hv::gate_width {arg full} {
    return [expr {[llength $arg] > 1 ? [lindex $arg 1] : $full}]
}

# Active span of width w in a strip from y1 to y2, on its rail side
proc ::hv::strip_span {kind y1 y2 w} {
    if {$kind eq "n"} {
        return [list $y1 [expr {$y1 + $w}]]
    }
    return [list [expr {$y2 - $w}] $y2]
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

# A gate column split between an nmos gate at the input row and a pmos gate a
# poly space above it, each with a poly contact; returns {x_nmos y_nmos
# x_pmos y_pmos}, the centres of the two contacts
proc ::hv::split_column {x ybottom ytop} {
    set pad [expr {[v rules contact] / 2.0 + [v rules poly_enclosure]}]
    set y_nmos [input_y]
    set y_pmos [expr {$y_nmos + 2 * $pad + [v rules poly_space]}]
    set x_nmos [expr {$x + [v length nmos] / 2.0}]
    set x_pmos [expr {$x + [v length pmos] / 2.0}]
    half_column n $x $ybottom [expr {$y_nmos + $pad}]
    half_column p $x $ytop [expr {$y_pmos - $pad}]
    poly_contact $x_nmos $y_nmos
    poly_contact $x_pmos $y_pmos
    return [list $x_nmos $y_nmos $x_pmos $y_pmos]
}

# One half of a split column: the gate of one strip only, from its end cap
# beyond the rail-side active edge to y in the space between the strips
proc ::hv::half_column {kind x edge y} {
    set cap [v rules poly_endcap]
    if {$kind eq "n"} {
        rect poly $x [expr {$edge - $cap}] [expr {$x + [v length nmos]}] $y
    } else {
        rect poly $x $y [expr {$x + [v length pmos]}] [expr {$edge + $cap}]
    }
}

# Manhattan wire on layer through the points x1 y1 x2 y2 ..., each leg as
# wide as width.  The wire ends flush at its first and last point, and each
# leg runs half a width past a corner so that the corner fills.
proc ::hv::wire {layer width args} {
    set count [llength $args]
    if {$count < 4 || $count % 2} {
        error "wire: needs two or more points, got $args"
    }
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < $count} {incr i 2} {
        lassign [lrange $args $i $i+3] xa ya xb yb
        set grow_a [expr {$i > 0 ? $half : 0}]
        set grow_b [expr {$i + 4 < $count ? $half : 0}]
        if {abs($ya - $yb) < 1e-6} {
            if {$xa > $xb} {
                lassign [list $xb $xa $grow_b $grow_a] xa xb grow_a grow_b
            }
            rect $layer [expr {$xa - $grow_a}] [expr {$ya - $half}] \
                [expr {$xb + $grow_b}] [expr {$ya + $half}]
        } elseif {abs($xa - $xb) < 1e-6} {
            if {$ya > $yb} {
                lassign [list $yb $ya $grow_b $grow_a] ya yb grow_a grow_b
            }
            rect $layer [expr {$xa - $half}] [expr {$ya - $grow_a}] \
                [expr {$xa + $half}] [expr {$yb + $grow_b}]
        } else {
            error "wire: leg from $xa $ya to $xb $yb is not straight"
        }
    }
}

# Via1 centred at x, y.  Metal1 takes its end enclosure in x and Metal2 in
# y, as the tracks run (Metal1 horizontal, Metal2 vertical).  Magic's via1
# is the cut grown by the Metal2 enclosure.
proc ::hv::via1 {x y} {
    via 1 {*}[cut_box 1 $x $y] x y
}

# Box {x1 y1 x2 y2} that joins the first nmos and the first pmos contact of
# net in the strips n and p, at least width wide
proc ::hv::joint {n p net {width 0}} {
    lassign [lindex [dict get $n $net] 0] nx1 nx2 ny1
    lassign [lindex [dict get $p $net] 0] px1 px2 - py2
    set x1 [expr {min($nx1, $px1)}]
    return [list $x1 $ny1 [expr {max($nx2, $px2, $x1 + $width)}] $py2]
}

# x centre of a contact range
proc ::hv::centre {range} {
    lassign $range x1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

# Metal1 over each contact column of net from ya to yb, as to a rail
proc ::hv::strap {contacts net ya yb} {
    foreach range [dict get $contacts $net] {
        lassign $range x1 x2
        rect metal1 $x1 $ya $x2 $yb
    }
}

# Strip items of count fingers side by side, from a source contact: the
# contact columns alternate between source and drain, so that neighbouring
# fingers share each one, as in {c VSS g 0 c Y g 1 c VSS}
proc ::hv::fingers {count source drain} {
    set items [list c $source]
    for {set i 0} {$i < $count} {incr i} {
        lappend items g $i c [expr {$i % 2 ? $source : $drain}]
    }
    return $items
}

# Inverter of count fingers, each as wide as wn and wp.  The gates meet in a
# poly bar on the input row, under pin A on the first column as in
# ebtaper_inv_1.  Each shared drain is a Metal1 column from its nmos to its
# pmos contact, and a trunk joins the columns between the input row and the
# pmos.  The trunk is as tall as that space allows, because it carries the
# whole output current of the widest cell.
proc ::hv::folded_inverter {name sites count wn wp} {
    begin $name $sites
    lassign [strip_edges $wn $wp] nb nt pb pt
    set x0 [first_column]
    set step [pitch contact contact]
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        lappend columns [expr {$x0 + $i * $step}]
    }

    # devices
    set n [strip n $nb $nt $columns [fingers $count VSS Y]]
    set p [strip p $pb $pt $columns [fingers $count VDD Y]]
    foreach x $columns {column $x $nb $pt}
    strap $n VSS 0 $nt
    strap $p VDD $pb [v site height]

    # gate bar
    set ya [input_y]
    set pad [expr {[v rules contact] / 2.0 + [v rules poly_enclosure]}]
    rect poly $x0 [expr {$ya - $pad}] [expr {[lindex $columns end] + [v length nmos]}] \
        [expr {$ya + $pad}]

    # drain columns
    set pinw [v pin width]
    set drains {}
    foreach nrange [dict get $n Y] prange [dict get $p Y] {
        lassign $nrange nx1 nx2 ny1
        lassign $prange px1 px2 - py2
        set x1 [expr {min($nx1, $px1)}]
        set x2 [expr {max($nx2, $px2, $x1 + $pinw)}]
        rect metal1 $x1 $ny1 $x2 $py2
        lappend drains $x1 $x2
    }

    # The trunk keeps the wide-metal space of M1.e from the input pin below
    # and from the pmos source contacts above.
    set space [v rules metal1_wide_space]
    set enc [v rules active_enclosure]
    set bottom [expr {$ya + [v tracks metal1 pitch] + $space}]
    set top [expr {$pb + $enc - [v rules metal1_end] - $space}]
    set first [lindex $drains 0]
    input A [expr {$first - [v rules metal1_space] - $pinw / 2.0}] $ya
    pin Y output $first $bottom [lindex $drains end] $top
    rail_ports
    finish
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

# Via of level n (1 for Via1) over the contact box x1 y1 x2 y2, which Magic
# fills with as many cuts as fit.  The metal below and above keeps its
# enclosure all round and its end enclosure along its own direction, x or y.
proc ::hv::via {n x1 y1 x2 y2 {lower_end y} {upper_end y}} {
    set lower metal$n
    set upper metal[expr {$n + 1}]
    set border [v via$n ${upper}_enclosure]
    foreach metal [list $lower $upper] end [list $lower_end $upper_end] {
        set all [expr {[v via$n ${metal}_enclosure] - $border}]
        set long [expr {[v via$n ${metal}_end] - $border}]
        set dx [expr {$end eq "x" ? $long : $all}]
        set dy [expr {$end eq "y" ? $long : $all}]
        rect $metal [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    rect via$n $x1 $y1 $x2 $y2
}

# Contact box of one cut centred at x, y, as wide as width in x where given
proc ::hv::cut_box {n x y {width ""}} {
    set half [expr {[v via$n cut] / 2.0 + [v via$n metal[expr {$n + 1}]_enclosure]}]
    set halfx [expr {$width eq "" ? $half : $width / 2.0}]
    return [list [expr {$x - $halfx}] [expr {$y - $half}] [expr {$x + $halfx}] [expr {$y + $half}]]
}

# Pin rectangles on one layer of every pin of a macro in a LEF file, and its
# size: {size {W H} pins {NAME {{x1 y1 x2 y2} ...} ...}}
proc ::hv::lef_pins {file macro {pin_layer Metal1}} {
    if {![file readable $file]} {error "lef: $file is missing"}
    set fd [open $file]
    set text [read $fd]
    close $fd
    set inside 0
    set pin ""
    set layer ""
    set size ""
    set pins {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {set inside [expr {[lindex $words 1] eq $macro}]}
            SIZE {
                if {$inside} {
                    if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> w h]
                            || ![string is double -strict $w] || ![string is double -strict $h]} {
                        error "lef: garbled SIZE of $macro in $file: [string trim $line]"
                    }
                    set size [list $w $h]
                }
            }
            PIN {if {$inside} {set pin [lindex $words 1]}}
            OBS {set pin ""}
            LAYER {set layer [lindex $words 1]}
            RECT {
                if {$inside && $pin ne "" && $layer eq $pin_layer} {
                    set box [lrange $words 1 4]
                    foreach value $box {
                        if {![string is double -strict $value]} {
                            error "lef: garbled RECT in $macro of $file: [string trim $line]"
                        }
                    }
                    dict lappend pins $pin $box
                }
            }
            END {
                if {$inside && [lindex $words 1] eq $pin} {set pin ""}
                if {$inside && [lindex $words 1] eq $macro} {set inside 0}
            }
        }
    }
    if {$size eq ""} {error "lef: no macro $macro with a SIZE in $file"}
    return [dict create size $size pins $pins]
}

# Instance of a subcell with its origin at x, y, or its right edge at x when
# mirrored about the vertical axis, named name
proc ::hv::place {cell name x y width {mirror 0}} {
    box values 0 0 0 0
    if {$mirror} {
        getcell $cell child 0 0 parent [g [expr {$x + $width}]]um [g $y]um h
    } else {
        getcell $cell child 0 0 parent [g $x]um [g $y]um
    }
    identify $name
}

# New block cell built from row cells.  The row cells are read from their GDS
# with gds readonly, because the oxide and pSD hints exist only there: a
# block built from the .mag files would lose them at every junction.
proc ::hv::begin_block {name cells} {
    variable cell $name
    variable t
    variable ports {}

    source [template_file]
    set t [::ebtaper::template::load]
    gds readonly true
    foreach subcell $cells {
        set file [file join [build_dir] gds $subcell.gds]
        if {![file readable $file]} {error "block $name: no GDS of $subcell in $file"}
        gds read $file
    }
    load $name
    select top cell
    erase
    snap internal
}

# Block box and LEF class; write GDS and LEF, then the marker.  The LEF
# shows only the labelled pin shapes and one obstruction a layer, so a router
# reaches the block at its pins alone.  No .mag is saved, since it would name
# subcells whose .mag lack the hints.
proc ::hv::finish_block {width height} {
    variable cell
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass BLOCK
    property LEFsymmetry "X Y"

    set build [build_dir]
    foreach folder {gds lef} {
        file mkdir [file join $build $folder]
    }
    gds write [file join $build gds $cell.gds]
    lef write [file join $build lef $cell.lef] -hide
    puts "EBTAPER LAYOUT DONE $cell"
}
