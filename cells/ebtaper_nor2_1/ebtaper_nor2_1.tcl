# ebtaper_nor2_1: Y = !(A | B)
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set wn 0.66
set wp 2.70

hv::begin ebtaper_nor2_1 6
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set x0 [hv::first_column]
set columns [list $x0 [expr {$x0 + [hv::pitch contact series]}]]

# A on the first column, next to VDD in the pmos stack; B on the second
set n [hv::strip n $nb $nt $columns {c VSS g 0 c Y g 1 c VSS}]
set p [hv::strip p $pb $pt $columns {c VDD g 0 g 1 c Y}]
foreach x $columns {hv::column $x $nb $pt}
hv::strap $n VSS 0 $nt
hv::strap $p VDD $pb [hv::v site height]

# output: up from the nmos drain between the columns, across the bottom of
# the pmos to its drain
set pinw [hv::v pin width]
set enc [hv::v rules active_enclosure]
set m1end [hv::v rules metal1_end]
lassign [lindex [dict get $n Y] 0] nx1 nx2
lassign [lindex [dict get $p Y] 0] px1 px2
set pbottom [expr {$pb + $enc - $m1end}]
hv::rect metal1 $nx1 $pbottom $px2 [expr {$pbottom + $pinw}]

set space [hv::v rules metal1_space]
set ya [hv::input_y]
hv::input A [expr {$nx1 - $space - $pinw / 2.0}] $ya
hv::input B [expr {$nx1 + $pinw + $space + $pinw / 2.0}] $ya
hv::pin Y output $nx1 [expr {$nb + $enc - $m1end}] [expr {$nx1 + $pinw}] \
    [expr {$pbottom + $pinw}]
hv::rail_ports
hv::finish
