# ebtaper_nand3_1: Y = !(A & B & C)
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set wn 1.50
set wp 2.50

hv::begin ebtaper_nand3_1 7
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set x0 [hv::first_column]
set step [hv::pitch series contact]
set columns [list $x0 [expr {$x0 + $step}] [expr {$x0 + 2 * $step}]]

# C on the first column, next to VSS; A on the last, next to the output
set n [hv::strip n $nb $nt $columns {c VSS g 0 g 1 g 2 c Y}]
set p [hv::strip p $pb $pt $columns {c VDD g 0 c Y g 1 c VDD g 2 c Y}]
foreach x $columns {hv::column $x $nb $pt}
hv::strap $n VSS 0 $nt
hv::strap $p VDD $pb [hv::v site height]

# Output: a wall from the nmos drain to the last pmos drain, widened left
# to a Metal2 track, and a bar under the pmos from the middle pmos drain.
# The bar passes a Metal1 space below the VDD strap between them.
set pinw [hv::v pin width]
set space [hv::v rules metal1_space]
lassign [lindex [dict get $n Y] 0] nx1 nx2 ny1
lassign [lindex [dict get $p Y] end] px1 px2 - py2
set wall_x1 [expr {min($nx1, $px1, [hv::track_x $px1])}]
set wall_x2 [expr {max($nx2, $px2, $wall_x1 + $pinw)}]
set bar_top [expr {$pb - $space}]
set bar_bottom [expr {$bar_top - $pinw}]
lassign [lindex [dict get $p Y] 0] mx1 mx2 my1
hv::rect metal1 $mx1 $bar_bottom $wall_x2 $bar_top
hv::rect metal1 $mx1 $bar_bottom $mx2 $my1

# inputs on their columns, each pin over a Metal2 track
set ya [hv::input_y]
set ln [hv::v length nmos]
set pad [expr {[hv::v rules contact] / 2.0 + [hv::v rules poly_enclosure]}]
hv::input A [expr {[lindex $columns 2] + $pad}] $ya [hv::track_x [expr {$wall_x1 - $space - $pinw}]]
hv::input B [expr {[lindex $columns 1] + $ln / 2.0}] $ya
hv::input C [expr {[lindex $columns 0] + $ln / 2.0}] $ya
hv::pin Y output $wall_x1 $ny1 $wall_x2 $py2
hv::rail_ports
hv::finish
