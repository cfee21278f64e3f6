# ebtaper_buf_1: X = A
#
# Two inverters on one pair of strips, sharing the rail contacts between
# them.  The input stage is smaller than the output stage, which is
# ebtaper_inv_1's.  Its drain, mid, is a wall at the left edge, from which a
# wire above pin A reaches a poly contact on the second column.
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set wn 0.70
set wp 1.66
set wn_in 0.50
set wp_in 1.20

hv::begin ebtaper_buf_1 6
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set x0 [hv::first_column]
set columns [list $x0 [expr {$x0 + [hv::pitch contact contact]}]]

# devices
set n [hv::strip n $nb $nt $columns [list c mid g [list 0 $wn_in] c VSS g 1 c X]]
set p [hv::strip p $pb $pt $columns [list c mid g [list 0 $wp_in] c VDD g 1 c X]]
foreach x $columns {hv::column $x $nb $pt}
hv::strap $n VSS 0 $nt
hv::strap $p VDD $pb [hv::v site height]

# mid: the wall, then a wire two Metal1 tracks above the input row
set ya [hv::input_y]
set y_mid [expr {$ya + 2 * [hv::v tracks metal1 pitch]}]
set wire [expr {[hv::v rules contact] + 2 * [hv::v rules metal1_end]}]
lassign [hv::joint $n $p mid] x1 y1 x2 y2
hv::rect metal1 $x1 $y1 $x2 $y2
set x_mid [expr {[lindex $columns 1] + [hv::v length pmos] / 2.0}]
hv::poly_contact $x_mid $y_mid
hv::wire metal1 $wire $x1 $y_mid $x_mid $y_mid

# pins
hv::input A [expr {$x0 + [hv::v length nmos] / 2.0}] $ya
hv::pin X output {*}[hv::joint $n $p X [hv::v pin width]]
hv::rail_ports
hv::finish
