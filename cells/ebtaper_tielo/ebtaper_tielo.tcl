# ebtaper_tielo: Y = 0
#
# The mirror of ebtaper_tiehi: the nmos pulls Y down, and its gate, high, is
# held up by the pmos, whose gate Y drives.  The one column is split, the
# nmos gate on the input row and the pmos gate a poly space above it: high
# runs down the left edge to the nmos gate, Y up the right to the pmos gate.
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set wn 0.70
set wp 1.66

hv::begin ebtaper_tielo 4
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set x0 [hv::first_column]
set wire [hv::v rules metal1_width]
set pinw [hv::v pin width]

# devices
set n [hv::strip n $nb $nt [list $x0] {c VSS g 0 c Y}]
set p [hv::strip p $pb $pt [list $x0] {c high g 0 c VDD}]
hv::strap $n VSS 0 $nt
hv::strap $p VDD $pb [hv::v site height]

# split column
lassign [hv::split_column $x0 $nb $pt] x_nmos y_nmos x_pmos y_pmos

# high: from the pmos drain down to the nmos gate
set high [lindex [dict get $p high] 0]
lassign $high - - - high_top
hv::wire metal1 $wire [hv::centre $high] $high_top [hv::centre $high] $y_nmos \
    $x_nmos $y_nmos

# Y: from the nmos drain up to the pmos gate
lassign [lindex [dict get $n Y] 0] x1 x2 y1
set contact_m1 [expr {[hv::v rules contact] / 2.0 + [hv::v rules metal1_end]}]
set y2 [expr {$y_pmos + $contact_m1}]
hv::rect metal1 $x_pmos [expr {$y_pmos - $contact_m1}] $x1 $y2
hv::pin Y output $x1 $y1 [expr {max($x2, $x1 + $pinw)}] $y2
hv::rail_ports
hv::finish
