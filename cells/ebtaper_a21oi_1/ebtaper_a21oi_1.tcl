# ebtaper_a21oi_1: Y = !((A1 & A2) | B1)
#
# Every input has two gate columns, in the order B1 A1 A2 A2 A1 B1, so that
# each pmos is two fingers on one strip: Y, B1, mid_p, A1, VDD, A2, mid_p
# and back.  The nmos strip holds two A1-A2 stacks, each ending on a shared
# VSS contact in the middle, and B1's two narrower fingers at the ends.  Y
# leaves the pmos at both cell edges and joins the nmos drains in a bar
# above the nmos.  The A2 columns meet in poly; the A1 and the B1 columns
# are joined by Metal1 links below the pins, and mid_p by a bar below the
# pmos.
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set wn 0.90
set wn_b1 0.50
set wp 2.30

hv::begin ebtaper_a21oi_1 12
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set ln [hv::v length nmos]
set contact [hv::v rules contact]
set space [hv::v rules metal1_space]
set m1end [hv::v rules metal1_end]
set pinw [hv::v pin width]
set cut_m1 [expr {$contact + 2 * $m1end}]

# columns
set wide [hv::pitch contact contact]
set stack [hv::pitch series contact]
set columns [list [hv::first_column]]
foreach step [list $wide $stack $wide $stack $wide] {
    lappend columns [expr {[lindex $columns end] + $step}]
}

# devices
set n [hv::strip n $nb $nt $columns [list c VSS g [list 0 $wn_b1] c Y g 1 g 2 c VSS \
    g 3 g 4 c Y g [list 5 $wn_b1] c VSS]]
set p [hv::strip p $pb $pt $columns {c Y g 0 c mid_p g 1 c VDD g 2 c mid_p g 3 c VDD \
    g 4 c mid_p g 5 c Y}]
foreach x $columns {hv::column $x $nb $pt}
hv::strap $n VSS 0 $nt
hv::strap $p VDD $pb [hv::v site height]

# Y: a bar a Metal1 space above the nmos and its straps, walls at both
# edges up to the pmos drains, and the nmos drains up to the bar
set drains [dict get $p Y]
set y_bar [expr {$nt + $space}]
set bar_top [expr {$y_bar + $pinw}]
lassign [lindex $drains 0] left_x1 left_x2 - left_top
lassign [lindex $drains end] right_x1 right_x2 - right_top
hv::rect metal1 $left_x1 $y_bar $right_x2 $bar_top
hv::rect metal1 $left_x1 $y_bar $left_x2 $left_top
hv::rect metal1 $right_x1 $y_bar $right_x2 $right_top
foreach range [dict get $n Y] {
    lassign $range x1 x2 - y2
    hv::rect metal1 $x1 $y2 $x2 $bar_top
}

# mid_p: a bar a Metal1 space below the pmos and the VDD straps
set mid_top [expr {$pb - $space}]
set mid_bottom [expr {$mid_top - $pinw}]
set mids [dict get $p mid_p]
hv::rect metal1 [lindex $mids 0 0] $mid_bottom [lindex $mids end 1] $mid_top
foreach range $mids {
    lassign $range x1 x2 y1
    hv::rect metal1 $x1 $mid_bottom $x2 $y1
}

# Links between the pins and the Y bar: A1 above the bar, B1 above A1.  B1
# sits a Metal1 space inside the walls.
set ya [hv::input_y]
set y_a1 [expr {$bar_top + $space + $cut_m1 / 2.0}]
set y_b1 [expr {$y_a1 + $cut_m1 + $space}]
set b1_left [expr {$left_x2 + $space + $contact / 2.0}]
set b1_right [expr {$right_x1 - $space - $contact / 2.0}]
set a1_left [expr {[lindex $columns 1] + $ln / 2.0}]
set a1_right [expr {[lindex $columns 4] + $ln / 2.0}]
foreach {x y} [list $b1_left $y_b1 $b1_right $y_b1 $a1_left $y_a1 $a1_right $y_a1] {
    hv::poly_contact $x $y
}
hv::wire metal1 $cut_m1 $b1_left $y_b1 $b1_right $y_b1
hv::wire metal1 $cut_m1 $a1_left $y_a1 $a1_right $y_a1

# A2's columns joined on the input row
set pad [expr {$contact / 2.0 + [hv::v rules poly_enclosure]}]
hv::rect poly [lindex $columns 2] [expr {$ya - $pad}] [expr {[lindex $columns 3] + $ln}] \
    [expr {$ya + $pad}]

# pins, each over a Metal2 track
set a2_x [expr {[lindex $columns 2] + $ln - $pad}]
hv::input A1 $a1_left $ya
hv::input A2 $a2_x $ya [expr {[hv::track_x $a2_x] - $pinw}]
hv::input B1 $b1_left $ya [expr {$left_x2 + $space}]
hv::pin Y output $left_x1 $y_bar $right_x2 $bar_top
hv::rail_ports
hv::finish
