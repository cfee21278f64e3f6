# ebtaper_nand2_1: Y = !(A & B)
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set wn 1.00
set wp 1.66

hv::begin ebtaper_nand2_1 6
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set x0 [hv::first_column]
set columns [list $x0 [expr {$x0 + [hv::pitch series contact]}]]

# B on the first column, A on the second, next to the output
set n [hv::strip n $nb $nt $columns {c VSS g 0 g 1 c Y}]
set p [hv::strip p $pb $pt $columns {c VDD g 0 c Y g 1 c VDD}]
foreach x $columns {hv::column $x $nb $pt}
hv::strap $n VSS 0 $nt
hv::strap $p VDD $pb [hv::v site height]

# output: down from the pmos drain between the columns, across above the
# nmos to its drain
set pinw [hv::v pin width]
set enc [hv::v rules active_enclosure]
set m1end [hv::v rules metal1_end]
lassign [lindex [dict get $p Y] 0] px1 px2
lassign [lindex [dict get $n Y] 0] nx1 nx2
set ntop [expr {$nt - $enc + $m1end}]
hv::rect metal1 $px1 [expr {$ntop - $pinw}] $nx2 $ntop

set space [hv::v rules metal1_space]
set ya [hv::input_y]
hv::input A [expr {$px1 + $pinw + $space + $pinw / 2.0}] $ya
hv::input B [expr {$px1 - $space - $pinw / 2.0}] $ya
hv::pin Y output $px1 [expr {$ntop - $pinw}] [expr {$px1 + $pinw}] \
    [expr {$pt - $enc + $m1end}]
hv::rail_ports
hv::finish
