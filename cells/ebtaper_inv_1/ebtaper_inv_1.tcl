# ebtaper_inv_1: Y = !A
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set wn 0.70
set wp 1.66

hv::begin ebtaper_inv_1 4
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set x0 [hv::first_column]

# devices
set n [hv::strip n $nb $nt [list $x0] {c VSS g 0 c Y}]
set p [hv::strip p $pb $pt [list $x0] {c VDD g 0 c Y}]
hv::column $x0 $nb $pt
hv::strap $n VSS 0 $nt
hv::strap $p VDD $pb [hv::v site height]

# output strip over both drain contacts
lassign [lindex [dict get $n Y] 0] nx1 nx2
lassign [lindex [dict get $p Y] 0] px1 px2
set yl [expr {min($nx1, $px1)}]
set yr [expr {max($nx2, $px2, $yl + [hv::v pin width])}]
set m1end [hv::v rules metal1_end]
set enc [hv::v rules active_enclosure]

# input left of the output strip
set ya [hv::input_y]
hv::input A [expr {$yl - [hv::v rules metal1_space] - [hv::v pin width] / 2.0}] $ya
hv::pin Y output $yl [expr {$nb + $enc - $m1end}] $yr [expr {$pt - $enc + $m1end}]
hv::rail_ports
hv::finish
