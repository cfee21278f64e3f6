# ebtaper_tiehi: Y = 1
#
# No gate sits on a rail.  The pmos pulls Y up, and its gate, low, is held
# down by the nmos, whose gate Y drives.  The one column is split, the nmos
# gate on the input row and the pmos gate a poly space above it, and each
# drain crosses to the other device's gate on its own side of the cell: low
# up the left edge, Y down the right.
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set wn 0.70
set wp 1.66

hv::begin ebtaper_tiehi 4
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set x0 [hv::first_column]
set wire [hv::v rules metal1_width]
set pinw [hv::v pin width]

# devices
set n [hv::strip n $nb $nt [list $x0] {c low g 0 c VSS}]
set p [hv::strip p $pb $pt [list $x0] {c VDD g 0 c Y}]
hv::strap $n VSS 0 $nt
hv::strap $p VDD $pb [hv::v site height]

# split column
lassign [hv::split_column $x0 $nb $pt] x_nmos y_nmos x_pmos y_pmos

# low: from the nmos drain up to the pmos gate
set low [lindex [dict get $n low] 0]
lassign $low - - low_bottom
hv::wire metal1 $wire [hv::centre $low] $low_bottom [hv::centre $low] $y_pmos \
    $x_pmos $y_pmos

# Y: from the pmos drain down to the nmos gate
lassign [lindex [dict get $p Y] 0] x1 x2 - y2
set contact_m1 [expr {[hv::v rules contact] / 2.0 + [hv::v rules metal1_end]}]
set y1 [expr {$y_nmos - $contact_m1}]
hv::rect metal1 $x_nmos $y1 $x1 [expr {$y_nmos + $contact_m1}]
hv::pin Y output $x1 $y1 [expr {max($x2, $x1 + $pinw)}] $y2
hv::rail_ports
hv::finish
