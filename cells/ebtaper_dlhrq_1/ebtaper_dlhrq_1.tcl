# ebtaper_dlhrq_1: Q follows D while GATE is high, cleared while RESET_B is low
#
# The cell has three diffusion segments, from left to right the GATE buffer,
# the latch core on store, and the keep and output inverters.  The core's
# clocked input and clocked feedback columns are split, because their pmos
# and nmos gates take opposite clock phases.  The gate_n poly jogs from one
# split column to the other and gate_p crosses over it in Metal1, so store
# reaches its nmos contact through one Metal2 strap.
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

# device widths from the schematic
set wn 0.70
set wp 1.66
set wn_core 1.00
set wp_reset 1.00
set wn_keep 0.50
set wp_keep 0.70

hv::begin ebtaper_dlhrq_1 19
set height [hv::v site height]
set ln [hv::v length nmos]
set lp [hv::v length pmos]
set c [hv::v rules contact]
set enc [hv::v rules active_enclosure]
set m1end [hv::v rules metal1_end]
set space [hv::v rules metal1_space]
set wire [hv::v rules metal1_width]
set pinw [hv::v pin width]
set pad [expr {$c / 2.0 + [hv::v rules poly_enclosure]}]
set cut_m1 [expr {$c / 2.0 + $m1end}]
set clock_wire [expr {2 * $cut_m1}]

# The core's nmos sits higher to leave room for the foot wire below it.  That
# wire runs long beside the wide VSS rail, so it keeps the wide-metal space
# of M1.e rather than the plain Metal1 space.
lassign [hv::strip_edges $wn $wp] nb nt pb pt
set foot_y [expr {[hv::v rail width] / 2.0 + [hv::v rules metal1_wide_space]
    + $wire / 2.0}]
set cb [expr {$foot_y + $wire / 2.0 + $space - $enc + $m1end}]

# columns
set contact [hv::pitch contact contact]
set series [hv::pitch series series]
set break [hv::pitch break break]
set x_gate [hv::first_column]
set x_buffer [expr {$x_gate + $contact}]
set x_reset [expr {$x_buffer + $break}]
set x_data [expr {$x_reset + $contact}]
set x_pass [expr {$x_data + $series}]
set x_hold [expr {$x_pass + $contact}]
set x_keep [expr {$x_hold + $series}]
set x_keep_inv [expr {$x_keep + $break}]
set x_out [expr {$x_keep_inv + $contact}]
set columns [list $x_gate $x_buffer $x_reset $x_data $x_pass $x_hold \
    $x_keep $x_keep_inv $x_out]

# GATE buffer
set bn [hv::strip n $nb $nt $columns {c gate_n g 0 c VSS g 1 c gate_p}]
set bp [hv::strip p $pb $pt $columns {c gate_n g 0 c VDD g 1 c gate_p}]

# latch core: clear, D, clocked input, clocked feedback, keep
set cn [hv::strip n $cb [expr {$cb + $wn_core}] $columns [list \
    c VSS g 2 c foot g 3 g 4 c store g [list 5 $wn_keep] g [list 6 $wn_keep] c foot]]
set cp [hv::strip p [expr {$pt - $wp}] $pt $columns [list \
    c store g [list 2 $wp_reset] c VDD g 3 g 4 c store g [list 5 $wp_keep] \
    g [list 6 $wp_keep] c VDD]]

# keep inverter and output inverter
set on [hv::strip n $nb [expr {$nb + $wn}] $columns [list \
    c keep g [list 7 $wn_keep] c VSS g 8 c Q]]
set op [hv::strip p [expr {$pt - $wp}] $pt $columns [list \
    c keep g [list 7 $wp_keep] c VDD g 8 c Q]]

# rail straps
foreach strip [list $bn $cn $on] {
    foreach range [dict get $strip VSS] {
        lassign $range x1 x2 - y2
        hv::rect metal1 $x1 0 $x2 $y2
    }
}
foreach strip [list $bp $cp $op] {
    foreach range [dict get $strip VDD] {
        lassign $range x1 x2 y1
        hv::rect metal1 $x1 $y1 $x2 $height
    }
}

# Heights between the strips.  The input pins sit on the track below the
# NWell edge, the clock wires above them and store above those, and gate_p
# leaves the buffer below the pins.  The clock pads keep a poly space above
# the NWell edge, where the columns narrow to the pmos length.
set y_in [hv::input_y]
set track [hv::v tracks metal1 pitch]
set y_clock [expr {max($y_in + $track + $space + $cut_m1,
    [hv::v nwell bottom] + [hv::v rules poly_space] + $pad)}]
set y_store [expr {$y_clock + 2 * $cut_m1 + $space}]
lassign [lindex [dict get $cn VSS] 0] - - - core_top
set y_low [expr {$core_top + $space + $cut_m1}]
set jog_bottom [expr {$y_low + $pad + [hv::v rules poly_space]}]
set jog_top [expr {$jog_bottom + 2 * $pad}]

# full columns
foreach x [list $x_gate $x_buffer $x_keep_inv $x_out] {hv::column $x $nb $pt}
foreach x [list $x_reset $x_data $x_keep] {hv::column $x $cb $pt}

# split columns: gate_n on the input pmos and, through the jog, on the
# feedback nmos; gate_p on the input nmos and the feedback pmos
hv::half_column p $x_pass $pt $jog_bottom
hv::rect poly $x_pass $jog_bottom [expr {$x_hold + $ln}] $jog_top
hv::half_column n $x_hold $cb $jog_top
hv::half_column n $x_pass $cb [expr {$y_low + $pad}]
hv::half_column p $x_hold $pt [expr {$y_clock - $pad}]

# walls of Metal1 from the nmos to the pmos contact of a net
foreach {net n p} [list gate_n $bn $bp gate_p $bn $bp keep $on $op] {
    lassign [hv::joint $n $p $net] x1 y1 x2 y2
    hv::rect metal1 $x1 $y1 $x2 $y2
    set wall_x($net) [expr {($x1 + $x2) / 2.0}]
    set wall_right($net) $x2
}

# gate_n: from its wall to the buffer's second gate, whose poly runs under
# the gate_p wall to a contact that feeds the clocked input pmos
set buffer_contact [expr {$x_buffer + $lp / 2.0}]
set gate_n_pad [expr {$wall_right(gate_p) + $space + $c / 2.0}]
hv::rect poly $x_buffer [expr {$y_clock - $pad}] [expr {$gate_n_pad + $pad}] \
    [expr {$y_clock + $pad}]
hv::poly_contact $buffer_contact $y_clock
hv::poly_contact $gate_n_pad $y_clock
hv::wire metal1 $clock_wire $wall_x(gate_n) $y_clock $buffer_contact $y_clock
set pass_top [expr {$x_pass + $lp / 2.0}]
hv::poly_contact $pass_top $y_clock
hv::wire metal1 $clock_wire $gate_n_pad $y_clock $pass_top $y_clock

# gate_p: below the pins to the clocked input nmos, then up between the split
# columns, over the jog, to the clocked feedback pmos
set pass_bottom [expr {$x_pass + $ln / 2.0}]
set hold_top [expr {$x_hold + $lp / 2.0}]
set riser [expr {$pass_top + $c / 2.0 + $space + $clock_wire / 2.0}]
hv::poly_contact $pass_bottom $y_low
hv::poly_contact $hold_top $y_clock
hv::wire metal1 $clock_wire $wall_x(gate_p) $y_low $riser $y_low \
    $riser $y_clock $hold_top $y_clock

# store: the pmos contacts down to a wire that ends on a poly contact of the
# keep and output inverters; the nmos contact joins it through Metal2
set store_pad [expr {$x_keep + $lp + [hv::v rules poly_space] + $pad}]
foreach range [dict get $cp store] {
    lassign $range x1 x2 y1
    hv::rect metal1 $x1 [expr {$y_store - $wire / 2.0}] $x2 $y1
}
hv::wire metal1 $wire [hv::centre [lindex [dict get $cp store] 0]] $y_store \
    $store_pad $y_store
hv::poly_contact $store_pad $y_store
hv::rect poly [expr {$store_pad - $pad}] [expr {$y_store - $pad}] \
    [expr {$x_out + $lp}] [expr {$y_store + $pad}]
lassign [lindex [dict get $cn store] 0] x1 x2 y1 y2
set strap_x [expr {($x1 + $x2) / 2.0}]
set strap_y [expr {($y1 + $y2) / 2.0}]
hv::via1 $strap_x $strap_y
hv::via1 $strap_x $y_store
hv::wire metal2 [hv::v metal width] $strap_x $strap_y $strap_x $y_store

# keep: from its wall to the keep column
set keep_contact [expr {$x_keep + $ln / 2.0}]
hv::poly_contact $keep_contact $y_in
hv::wire metal1 $wire $keep_contact $y_in $wall_x(keep) $y_in

# foot: under the core's nmos, between its two contacts
set feet [dict get $cn foot]
foreach range $feet {
    lassign $range x1 x2 y1
    hv::rect metal1 $x1 [expr {$foot_y - $wire / 2.0}] $x2 $y1
}
hv::wire metal1 $wire [hv::centre [lindex $feet 0]] $foot_y \
    [hv::centre [lindex $feet end]] $foot_y

# pins, in the schematic's port order
hv::input D [expr {$x_data + $ln / 2.0}] $y_in
hv::input GATE [expr {$wall_right(gate_n) + $space + $pinw / 2.0}] $y_in
hv::input RESET_B [expr {$x_reset + $ln / 2.0}] $y_in
hv::pin Q output {*}[hv::joint $on $op Q $pinw]
hv::rail_ports
hv::finish
