package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char farbit.tcl]

# the table at one point, and a run that matches it
set table [dict create pgate_fall_delay 0.456 pgate_rise_delay 0.4364 pgate_fall_slew 0.1877 \
    pgate_rise_slew 0.1866 ngate_fall_delay 0.3586 ngate_rise_delay 0.3619 ngate_fall_slew 0.1322 \
    ngate_rise_slew 0.1328]
proc scaled {values figure factor} {
    dict set values $figure [expr {[dict get $values $figure] * $factor}]
    return $values
}

# the measure lines of a run, in s
proc log_of {values {drop ""}} {
    set lines {}
    dict for {name value} $values {
        if {$name ne $drop} {lappend lines [format "%-20s=  %e targ= 1e-09 trig= 1e-09" $name [expr {$value * 1e-9}]]}
    }
    lappend lines "input_slew          =  6.000000e-11 targ=  1.080000e-09 trig=  1.020000e-09"
    return [join $lines \n]
}

test farbit-measures "a run's measures in ns" -body {
    set values [::farbit::measures [log_of $table]]
    list [dict size $values] [format %.4f [dict get $values pgate_fall_delay]] [format %.4f [dict get $values ngate_rise_slew]]
} -result {8 0.4560 0.1328}

test farbit-measures-bad "a missing, failed or negative measure, or a wrong input slew, fails" -body {
    list [catch {::farbit::measures [log_of $table ngate_fall_slew]} message] $message \
        [catch {::farbit::measures [string map {"pgate_rise_delay    =  4.364000e-10" "pgate_rise_delay    =  failed"} [log_of $table]]} message] $message \
        [catch {::farbit::measures [log_of [dict replace $table pgate_fall_slew -0.1]]} message] $message \
        [catch {::farbit::measures [string map {6.000000e-11 6.100000e-11} [log_of $table]]} message] $message
} -result {1 {farbit: no measure ngate_fall_slew} 1 {farbit: measure pgate_rise_delay is 'failed'} 1 {farbit: pgate_fall_slew is '-1.000000e-10'} 1 {farbit: the deck drove a slew of 0.0610 ns}}

# the specification allows 3%; a figure just past it either way prints past it
test farbit-limit "a deviation just past 3% either way gives a figure past 3, just inside it one under" -body {
    lmap factor {1.0301 0.9699 1.0299 0.9701} {
        expr {[lindex [::farbit::largest [::farbit::deviations [scaled $table ngate_fall_slew $factor] $table]] 1] > 3.0}
    }
} -result {1 1 0 0}

test farbit-largest "the largest of unequal deviations, in both orders and of either sign" -body {
    set measured [scaled [scaled $table pgate_fall_delay 1.02] ngate_rise_slew 0.97]
    list [::farbit::largest [::farbit::deviations $measured $table]] \
        [::farbit::largest [dict create b -1.5 a 2.5]] [::farbit::largest [dict create a 2.5 b -1.5]] \
        [::farbit::largest [dict create a 1.0 b -4.0]] [::farbit::largest [dict create b -4.0 a 1.0]]
} -match regexp -result {^\{ngate_rise_slew 3\.0\d*\} \{a 2.5\} \{a 2.5\} \{b 4.0\} \{b 4.0\}$}

test farbit-deviations-bad "a figure missing from either side, or a table entry of zero, fails" -body {
    list [catch {::farbit::deviations [dict remove $table pgate_rise_slew] $table} message] $message \
        [catch {::farbit::deviations $table [dict remove $table ngate_fall_delay]} message] $message \
        [catch {::farbit::deviations $table [dict replace $table pgate_fall_delay 0]} message] $message \
        [catch {::farbit::largest {}} message] $message
} -result {1 {farbit: no measured pgate_rise_slew} 1 {farbit: no table ngate_fall_delay} 1 {farbit: the table's pgate_fall_delay is '0'} 1 {farbit: no deviation}}

test farbit-report "the judged figure from both ends, the left-end and grid figures beside it" -body {
    set lines [split [::farbit::report [list ends [scaled $table pgate_fall_slew 1.02] \
        left [scaled $table pgate_fall_slew 1.05] grid [scaled $table ngate_rise_delay 0.99]] $table] \n]
    list [lsearch -inline $lines "deviation_pct = *"] [lsearch -inline $lines "deviation_left_pct = *"] \
        [lsearch -inline $lines "deviation_grid_pct = *"] [lsearch -inline $lines "ends_pgate_fall_slew_pct = *"]
} -result {{deviation_pct = 2.00} {deviation_left_pct = 5.00} {deviation_grid_pct = 1.00} {ends_pgate_fall_slew_pct = 2.00}}

# Magic's resistance file and the feed nodes
set resistance [join {
    "scale 1000 1 0.5"
    "rnode \"label9x.n1\" 0 1.0 7616 1352 0"
    "rnode \"label9x.n2\" 0 1.0 250208 1352 0"
    "rnode \"label9x.n3\" 0 1.0 100 1352 0"
    "rnode \"label9x.t4\" 0 1.0 90 1512 0"
    "rnode \"label9x\" 0 1.0 128096 1352 0"
    "resist \"label9x.n1\" \"label9x.n2\" 0.5"
} \n]
set netlist ".subckt bank D\[0\] VDD VSS\nR1 VDD__label9xn1 VDD__label9xn2 0.5\nR2 VDD__label9xn2 VDD__label9xt4 1\nR3 VDD VDD__label9xn1 1\n.ends\n"

test farbit-res-nodes "nodes in um from the length scale" -body {
    set nodes [::farbit::res_nodes $resistance]
    list [dict size $nodes] [dict get $nodes label9x.n1] [dict get $nodes label9x]
} -result {5 {38.08 6.76} {640.48 6.76}}

test farbit-res-nodes-bad "no scale, a garbled node line or no node fails" -body {
    list [catch {::farbit::res_nodes [string map {"scale 1000 1 0.5" ""} $resistance]} message] $message \
        [catch {::farbit::res_nodes [string map {"7616 1352" "7616"} $resistance]} message] [string match {farbit: garbled line*} $message] \
        [catch {::farbit::res_nodes "scale 1000 1 0.5\n"} message] $message
} -result {1 {farbit: the resistance file has no length scale} 1 1 1 {farbit: the resistance file has no node}}

# the bars as the tiler logs them, and the feeds at their ends
set tiler_log "Magic 8.3\nEBTAPER BAR VDD 0.48 5.660 1280.48 7.860\nEBTAPER BAR VSS 0.48 0.300 1280.48 2.500\nEBTAPER LAYOUT DONE x\n"
set vdd_bar {0.48 5.660 1280.48 7.860}

test farbit-bars "each supply's bar from the tiler's log" -body {
    ::farbit::bars $tiler_log
} -result {VDD {0.48 5.660 1280.48 7.860} VSS {0.48 0.300 1280.48 2.500}}

test farbit-bars-bad "a missing bar or a garbled one fails" -body {
    list [catch {::farbit::bars [string map {"EBTAPER BAR VSS" "EBTAPER VSS"} $tiler_log]} message] $message \
        [catch {::farbit::bars [string map {"0.300 1280.48" "0.300 x"} $tiler_log]} message] $message \
        [catch {::farbit::bars [string map {"0.48 0.300 1280.48 2.500" "0.48 0.300 1280.48"} $tiler_log]} message] $message
} -result {1 {farbit: the tiler drew no VSS bar} 1 {farbit: garbled bar of VSS: 0.48 0.300 x 2.500} 1 {farbit: garbled bar of VSS: 0.48 0.300 1280.48}}

# the specification's point is the bar's very end; 1 um is the bench's bound
test farbit-end-feed "a feed at either end within 1 um passes; just past 1 um, or off the bar, fails" -body {
    list [::farbit::end_feed VDD {0.48 6.76} $vdd_bar left] \
        [format %.3f [::farbit::end_feed VDD {1279.48 6.76} $vdd_bar right]] \
        [catch {::farbit::end_feed VDD {1.485 6.76} $vdd_bar left} message] $message \
        [catch {::farbit::end_feed VSS {1279.475 1.4} {0.48 0.3 1280.48 2.5} right} message] $message \
        [catch {::farbit::end_feed VDD {1279.48 6.76} $vdd_bar left} message] $message \
        [catch {::farbit::end_feed VDD {0.48 2.5} $vdd_bar left} message] $message
} -result {0.0 1.000 1 {farbit: the VDD feed lies 1.005 um from the bar's left end} 1 {farbit: the VSS feed lies 1.005 um from the bar's right end} 1 {farbit: the VDD feed lies 1279.000 um from the bar's left end} 1 {farbit: the VDD feed at 0.48 2.5 lies off its bar}}

# Magic's extraction: the port's place, in the same units as the resistance file
set extraction "timestamp 1\nversion 8.3\nscale 1000 1 0.5\nport \"label9x\" 97 96 1352 96 1352 m5\nport \"label1x\" 2 500 20 520 20 m2\n"

test farbit-port-at "a port's place in um, the middle of its label" -body {
    lmap place [list [::farbit::port_at $extraction label9x] [::farbit::port_at $extraction label1x]] {
        format "%.3f %.3f" {*}$place
    }
} -result {{0.480 6.760} {2.550 0.100}}

test farbit-port-at-bad "a missing port, a garbled port line or no scale fails" -body {
    list [catch {::farbit::port_at $extraction label19x} message] $message \
        [catch {::farbit::port_at [string map {"96 1352 96 1352" "96 1352 96"} $extraction] label9x} message] $message \
        [catch {::farbit::port_at [string map {"scale 1000 1 0.5" ""} $extraction] label9x} message] $message
} -result {1 {farbit: the extraction has no port label19x} 1 {farbit: the extraction has no port label9x} 1 {farbit: the extraction has no length scale}}

# Magic's own network of VDD beside the extracted netlist's reduction of it
set magic [join {
    "R1 label9x label9x.n4 0.5"
    "R2 label9x.n4 label9x.n1 1"
    "R3 label9x.n1 label9x.t2 3"
    "R4 label9x.n1 label9x.n2 10"
    "R5 label9x.n2 label9x.t3 3"
    "X1 label9x.t2 a b label9x.t2 sg13_hv_pmos w=1u l=0.4u"
} \n]
set reduced ".subckt bank D\[0\] VDD VSS\nR1 VDD VDD__label9xn1 1.5\nR2 VDD__label9xn1 VDD__label9xt2 3\nR3 VDD__label9xn1 VDD__label9xt3 13\nRx D\[0\] a 5\nC1 VDD__label9xt3 D\[0\] 1f\nX1 VDD__label9xt2 a b VDD__label9xt2 sg13_hv_pmos w=1u l=0.4u\n.ends\n"

test farbit-label "Magic's name of a supply's network, and its nodes as the netlist names them" -body {
    list [::farbit::label $reduced VDD] [::farbit::renamed label9x label9x VDD] \
        [::farbit::renamed label9x.n4 label9x VDD] [::farbit::renamed label19x.n4 label9x VDD] \
        [::farbit::renamed label9x.x4 label9x VDD] [catch {::farbit::label $reduced VSS} message] $message
} -result {label9x VDD VDD__label9xn4 {} {} 1 {farbit: the netlist has no resistor network of VSS}}

test farbit-network "Magic's resistors of the supply, renamed; one to another net fails" -body {
    list [::farbit::network $magic label9x VDD] \
        [catch {::farbit::network "$magic\nR9 label9x.n2 a 1" label9x VDD} message] $message \
        [catch {::farbit::network "R9 a b 1" label9x VDD} message] $message
} -result {{{VDD VDD__label9xn4 0.5} {VDD__label9xn4 VDD__label9xn1 1} {VDD__label9xn1 VDD__label9xt2 3} {VDD__label9xn1 VDD__label9xn2 10} {VDD__label9xn2 VDD__label9xt3 3}} 1 {farbit: resistor 'R9 label9x.n2 a 1' joins VDD to another net} 1 {farbit: Magic's netlist has no resistor of label9x}}

test farbit-unreduced "the reduced network gives way to Magic's, other lines stay; a kept node Magic lacks fails" -body {
    set text [::farbit::unreduced $reduced bank VDD [::farbit::network $magic label9x VDD]]
    list [llength [regexp -all -inline -line {^Rfarbit_VDD_\d+ .*$} $text]] [regexp -all -line {^R[123] } $text] \
        [regexp -line {^Rx } $text] [regexp -line {^C1 } $text] [regexp -line {^X1 } $text] \
        [catch {::farbit::unreduced [string map {xt3 xt7} $reduced] bank VDD [::farbit::network $magic label9x VDD]} message] $message \
        [catch {::farbit::unreduced ".subckt bank VDD\n.ends\n" bank VDD [::farbit::network $magic label9x VDD]} message] $message
} -result {5 0 1 1 1 1 {farbit: node VDD__label9xt7 is not in Magic's network of VDD} 1 {farbit: the netlist has no resistor of VDD's network}}

# the right-labelled extraction: its port splits the segment n1-n2 at n9
set places [join {
    "scale 1000 1 0.5"
    "rnode \"label9x.n4\" 0 1 2720 1352 0"
    "rnode \"label9x.n1\" 0 1 7616 1352 0"
    "rnode \"label9x.n2\" 0 1 250208 1352 0"
    "rnode \"label9x.t2\" 0 1 7616 1512 0"
    "rnode \"label9x.t3\" 0 1 250208 1512 0"
} \n]
set other_places [join {
    "scale 1000 1 0.5"
    "rnode \"label5x.n1\" 0 1 7616 1352 0"
    "rnode \"label5x.n7\" 0 1 250208 1352 0"
    "rnode \"label5x.n9\" 0 1 253568 1352 0"
    "rnode \"label5x.t2\" 0 1 7616 1512 0"
    "rnode \"label5x.t3\" 0 1 250208 1512 0"
} \n]
set other_magic [join {
    "R1 label5x label5x.n9 0.4"
    "R2 label5x.n9 label5x.n7 4"
    "R3 label5x.n9 label5x.n1 6"
    "R4 label5x.n1 label5x.t2 3"
    "R5 label5x.n7 label5x.t3 3"
} \n]
proc joined {other_magic other_places places {magic ""}} {
    if {$magic eq ""} {set magic $::magic}
    return [::farbit::attachment $other_magic label5x [::farbit::res_nodes $other_places] label9x \
        [::farbit::res_nodes $places] VDD [::farbit::network $magic label9x VDD]]
}

test farbit-attachment "the other end's port joins where it split a segment, which goes" -body {
    joined $other_magic $other_places $places
} -result {{VDD VDD__label9xn4 0.5} {VDD__label9xn4 VDD__label9xn1 1} {VDD__label9xn1 VDD__label9xt2 3} {VDD__label9xn2 VDD__label9xt3 3} {VDD_RIGHT VDD_RIGHT_1 0.4} {VDD_RIGHT_1 VDD__label9xn2 4} {VDD_RIGHT_1 VDD__label9xn1 6}}

# a Metal4 node n8 at the place of the Metal5 node n1, listed before or
# after it: the segment that the port splits picks n1
test farbit-attachment-same-place "of two nodes at one place, the one on the split segment joins, in either order" -body {
    set first [string map {"rnode \"label9x.n1\"" "rnode \"label9x.n8\" 0 1 7616 1352 0\nrnode \"label9x.n1\""} $places]
    set last "$places\nrnode \"label9x.n8\" 0 1 7616 1352 0"
    list [expr {[joined $other_magic $other_places $first] eq [joined $other_magic $other_places $places]}] \
        [expr {[joined $other_magic $other_places $last] eq [joined $other_magic $other_places $places]}]
} -result {1 1}

test farbit-attachment-bad "no segment of the split's value, a node with no place, a port that joins nothing, two nodes at a place that no split tells apart, or two that both split fails" -body {
    set twin "$places\nrnode \"label9x.n8\" 0 1 7616 1352 0"
    list [catch {joined [string map {" 6" " 6.1"} $other_magic] $other_places $places} message] $message \
        [catch {joined $other_magic [string map {"label5x.n7" "label5x.n8"} $other_places] $places} message] $message \
        [catch {joined [string map {label5x label6x} $other_magic] $other_places $places} message] $message \
        [catch {joined "R1 label5x label5x.n1 0.4\nR4 label5x.n1 label5x.t2 3" $other_places $twin} message] $message \
        [catch {joined $other_magic $other_places $twin "$magic\nR6 label9x.n2 label9x.n8 10"} message] $message
} -result {1 {farbit: VDD has no one segment from VDD__label9xn2 to VDD__label9xn1 of 10.1 ohms} 1 {farbit: node label5x.n7 has no place} 1 {farbit: the port label5x joins no node} 1 {farbit: more than one node of VDD at 38.080 6.760 n} 1 {farbit: VDD has no one segment from VDD__label9xn2 to VDD__label9xn1/VDD__label9xn8 of 10 ohms}}

test farbit-stripes "the bar's node nearest each stripe, ends and other lines passed over, in either order" -body {
    set nodes [::farbit::res_nodes $places]
    set reversed [::farbit::res_nodes [join [lreverse [split $places \n]] \n]]
    list [::farbit::stripes $nodes label9x VDD $vdd_bar 600] [::farbit::stripes $reversed label9x VDD $vdd_bar 600] \
        [::farbit::stripes $nodes label9x VDD $vdd_bar 1300] \
        [catch {::farbit::stripes $nodes label9x VDD {0.48 0.3 1280.48 2.5} 600} message] $message
} -match regexp -result {^\{\{VDD__label9xn1 562\.4\d*\} \{VDD__label9xn2 50\.5[56]\d*\}\} \{\{VDD__label9xn1 562\.4\d*\} \{VDD__label9xn2 50\.5[56]\d*\}\} \{\} 1 \{farbit: VDD has no node on its bar\}$}

test farbit-with-ports "the extra ports follow the subcircuit's own; no such subcircuit fails" -body {
    set text [::farbit::with_ports ".subckt bank A B\n+ C\nR1 A x 1\n.ends" bank {n1 n2}]
    list $text [catch {::farbit::with_ports $text other {n1}} message] $message
} -result {{.subckt bank A B
+ C
+ n1 n2
R1 A x 1
.ends} 1 {farbit: the netlist has no subcircuit other}}

test farbit-config "the configuration names the tiled bank with resistance" -body {
    set text [::farbit::config /w]
    list [regexp -line {^include = "signoff/ebtaper.limits.toml"$} $text] \
        [regexp -line {^layout = "/w/gds/ebtaper_bank16.gds"$} $text] [regexp -line {^parasitics = "rc"$} $text]
} -result {1 1 1}

# the tile against the signed-off bank: two slices of one pmos and two nmos
set bank_text ".subckt ebtaper_bank2 D\[0\] D\[1\] VDD VSS\n[string repeat "X1 a b c d sg13_hv_pmos w=1u l=0.4u\nX2 a b c d sg13_hv_nmos w=0.7u l=0.45u\nX3 a b c d sg13_hv_nmos w=0.7u l=0.45u\n" 2].ends\n"
proc tile_text {pmos nmos} {
    return ".subckt ebtaper_bank16 D\[0\] VDD\n[string repeat "X a b c d sg13_hv_pmos ad=1p w=1u l=0.4u\n" $pmos][string repeat "X a b c d sg13_hv_nmos w=0.7u l=0.45u pre_layout=0\n" $nmos].ends\n"
}

test farbit-same-slices "a tile of eight times the two-slice bank's devices passes; one device more or less, or another size, fails" -body {
    list [::farbit::same_slices $bank_text [tile_text 16 32] 16] \
        [catch {::farbit::same_slices $bank_text [tile_text 16 31] 16} message] $message \
        [catch {::farbit::same_slices $bank_text [tile_text 17 32] 16} message] $message \
        [catch {::farbit::same_slices $bank_text [string map {w=1u w=2u} [tile_text 16 32]] 16} message] $message
} -result {2 1 {farbit: the tile has 31 of sg13_hv_nmos w=0.7u l=0.45u, ebtaper_bank2 has 4 in 2 slices} 1 {farbit: the tile has 17 of sg13_hv_pmos w=1u l=0.4u, ebtaper_bank2 has 2 in 2 slices} 1 {farbit: the tile has 0 of sg13_hv_pmos w=1u l=0.4u, ebtaper_bank2 has 2 in 2 slices}}

test farbit-same-slices-bad "no bank, a bank with no bus D, or no device fails" -body {
    list [catch {::farbit::same_slices "* nothing\n" [tile_text 16 32] 16} message] $message \
        [catch {::farbit::same_slices [string map {D\[ A\[} $bank_text] [tile_text 16 32] 16} message] $message \
        [catch {::farbit::same_slices $bank_text [tile_text 0 0] 16} message] $message
} -result {1 {farbit: the signed-off netlist has no bank} 1 {farbit: ebtaper_bank2 has no bus D} 1 {farbit: the netlist has no device of ebtaper_bank16}}

# the slice's Liberty at the compared point
set loads [dict create pgate 0.42 ngate 0.15]
test farbit-liberty "the table of every figure at 0.06 ns and the stated loads; off the grid fails" -body {
    set values [::farbit::liberty [ebtest::path lib ebtaper_slice_typ_3p30V_25C.lib] $loads]
    set library [::libreader::read [ebtest::path lib ebtaper_slice_typ_3p30V_25C.lib]]
    list [dict size $values] [expr {[dict get $values pgate_fall_delay] > [dict get $values ngate_fall_delay]}] \
        [catch {::farbit::table_point $library PGATE cell_fall 0.07 0.42} message] $message
} -result {8 1 1 {farbit: 0.07 ns and 0.42 pF is no grid point of PGATE's cell_fall}}

# two slices on one well node, as Magic extracts an NWell without
# resistance; the taps at 10 and 100 um lie in slice 0 and slice 1 of a
# bar from 0.48 to 160.48 um
set wells_text [join {
    ".subckt bank D\[0\] D\[1\] VDD VSS"
    "X1 xslice0_a D\[0\]__label1xt0 VDD__label9xt4 VDD__label9xt0 sg13_hv_pmos w=1u l=0.4u"
    "X2 xslice1_a xslice1_b VDD__label9xt5 VDD__label9xt0 sg13_hv_pmos w=1u l=0.4u"
    "X3 xslice0_a D\[0\] VSS VSS__label8xt1 sg13_hv_nmos w=0.7u l=0.45u"
    "Rfarbit_VDD_1 VDD__label9xt0 VDD__label9xn1 17"
    "Rfarbit_VDD_2 VDD__label9xn2 VDD__label9xt0 17"
    "C1 VDD__label9xt0 D\[1\]__label2xt0 1e-16"
    "C2 VSS VDD__label9xt0 2e-15"
    "C3 xslice0_a VSS 1e-15"
    ".ends"
} \n]
set well_places [dict create VDD__label9xn1 10.0 VDD__label9xn2 100.0]
set two_bar {0.48 0 160.48 1}

test farbit-slice-of "a node's slice by its name, and the slice under a place, end caps with their neighbours" -body {
    list [lmap node {xslice13_n1__a_2t0 D[7]__label7xt0 PGATE[12] VDD__label96xt0 xslicex_a} {::farbit::slice_named $node}] \
        [lmap x {0.1 0.48 80.47 80.48 160.48 161} {::farbit::slice_at $x $two_bar 2}]
} -result {{13 7 12 {} {}} {0 0 0 1 1 1}}

test farbit-split-wells "one well node per slice, with its devices, taps, coupling and an equal share of its supply capacitance" -body {
    lrange [split [::farbit::split_wells $wells_text bank $well_places $two_bar 2] \n] 1 end-1
} -result {{X1 xslice0_a D[0]__label1xt0 VDD__label9xt4 VDD__label9xt0_0 sg13_hv_pmos w=1u l=0.4u} {X2 xslice1_a xslice1_b VDD__label9xt5 VDD__label9xt0_1 sg13_hv_pmos w=1u l=0.4u} {X3 xslice0_a D[0] VSS VSS__label8xt1 sg13_hv_nmos w=0.7u l=0.45u} {Rfarbit_VDD_1 VDD__label9xt0_0 VDD__label9xn1 17} {Rfarbit_VDD_2 VDD__label9xt0_1 VDD__label9xn2 17} {C1 VDD__label9xt0_1 D[1]__label2xt0 1e-16} {C2_0 VDD__label9xt0_0 VSS 1e-15} {C2_1 VDD__label9xt0_1 VSS 1e-15} {C3 xslice0_a VSS 1e-15}}

# the same two slices with a bulk node each, which Magic joins through two
# nodes of the well at 79 and 81 um, on either side of the slices' border
set chained [string map {
    "VDD__label9xt5 VDD__label9xt0" "VDD__label9xt5 VDD__label9xt6"
    "VDD__label9xn2 VDD__label9xt0 17" "VDD__label9xn2 VDD__label9xt6 17\nRfarbit_VDD_3 VDD__label9xt0 VDD__label9xn5 0.001\nRfarbit_VDD_4 VDD__label9xn5 VDD__label9xn6 0.001\nRfarbit_VDD_5 VDD__label9xn6 VDD__label9xt6 0.001"
} $wells_text]
set chain_places [dict merge $well_places [dict create VDD__label9xn5 79.0 VDD__label9xn6 81.0]]

test farbit-split-wells-chained "a join of the well across the slices' border goes, the joins inside a slice stay" -body {
    set text [::farbit::split_wells $chained bank $chain_places $two_bar 2]
    list [regexp -all -inline -line {^Rfarbit_VDD_\d .*$} $text] [expr {[string map {"Rfarbit_VDD_4 VDD__label9xn5 VDD__label9xn6 0.001\n" ""} $chained] eq $text}]
} -result {{{Rfarbit_VDD_1 VDD__label9xt0 VDD__label9xn1 17} {Rfarbit_VDD_2 VDD__label9xn2 VDD__label9xt6 17} {Rfarbit_VDD_3 VDD__label9xt0 VDD__label9xn5 0.001} {Rfarbit_VDD_5 VDD__label9xn6 VDD__label9xt6 0.001}} 1}

test farbit-split-wells-none "a well node for each slice, each with its tap, stays as it is" -body {
    set text [string map {"VDD__label9xt5 VDD__label9xt0" "VDD__label9xt5 VDD__label9xt6" "VDD__label9xn2 VDD__label9xt0" "VDD__label9xn2 VDD__label9xt6"} $wells_text]
    expr {[::farbit::split_wells $text bank $well_places $two_bar 2] eq $text}
} -result 1

# n9, of no place, is a node of the well when joined to it under 10 mohm,
# and otherwise an outside node that a resistor leads to
test farbit-split-wells-join-limit "a resistor just under 10 mohm joins a node to the well, one of 10 mohm does not" -body {
    lmap ohms {0.0099 0.01} {
        catch {::farbit::split_wells [string map [list ".ends" "Rfarbit_VDD_9 VDD__label9xt0 VDD__label9xn9 $ohms\n.ends"] $wells_text] \
            bank $well_places $two_bar 2} message
        set message
    }
} -result {{farbit: node VDD__label9xn9 of the well has no slice} {farbit: resistor Rfarbit_VDD_9 joins the well VDD__label9xt0 to VDD__label9xn9, of no place}}

test farbit-split-wells-bad "a well device of no slice, a tap of no place, a piece of the well without a tap, a capacitor to a node of no slice, a garbled one, a join of no place or a capacitor from a split well to the well fails" -body {
    set device "X4 a b VDD__label9xt6 VDD__label9xt0 sg13_hv_pmos w=1u l=0.4u"
    list [catch {::farbit::split_wells [string map [list ".ends" "$device\n.ends"] $wells_text] bank $well_places $two_bar 2} message] $message \
        [catch {::farbit::split_wells $wells_text bank [dict remove $well_places VDD__label9xn2] $two_bar 2} message] $message \
        [catch {::farbit::split_wells [string map {"VDD__label9xn2 VDD__label9xt0 17" "VDD__label9xn2 VDD__label9xn1 17"} $wells_text] bank $well_places $two_bar 2} message] $message \
        [catch {::farbit::split_wells [string map {"D\[1\]__label2xt0 1e-16" "n5 1e-16"} $wells_text] bank $well_places $two_bar 2} message] $message \
        [catch {::farbit::split_wells [string map {"VSS VDD__label9xt0 2e-15" "VSS VDD__label9xt0 2f"} $wells_text] bank $well_places $two_bar 2} message] $message \
        [catch {::farbit::split_wells $chained bank [dict remove $chain_places VDD__label9xn6] $two_bar 2} message] $message \
        [catch {::farbit::split_wells [string map [list ".ends" "C9 VDD__label9xt0 VDD__label9xt7 1e-16\nX5 y xslice1_b VDD__label9xt5 VDD__label9xt7 sg13_hv_pmos w=1u l=0.4u\nRfarbit_VDD_9 VDD__label9xt7 VDD__label9xn2 17\n.ends"] $wells_text] bank $well_places $two_bar 2} message] $message
} -result {1 {farbit: device X4 on the well VDD__label9xt0 names slices ''} 1 {farbit: resistor Rfarbit_VDD_2 joins the well VDD__label9xt0 to VDD__label9xn2, of no place} 1 {farbit: the well at VDD__label9xt0_1 has no tap} 1 {farbit: capacitor C1 joins the well VDD__label9xt0 to n5, of no slice} 1 {farbit: garbled capacitor 'C2 VSS VDD__label9xt0 2f'} 1 {farbit: node VDD__label9xn6 of the well has no slice} 1 {farbit: capacitor C9 joins the well VDD__label9xt0 to the well}}

# By hand: a 3.0 um Metal5 bar 1,280 um long is 1280 / 3.0 * 0.088 = 37.55
# ohms, its 0.48 um Metal1 rail 1280 / 0.48 * 0.110 = 293.33 ohms, the two
# in parallel 33.29 ohms; a 2.2 um Metal4 bar beside them (51.20 ohms)
# brings that to 20.17 ohms
test farbit-hand "a bar's hand figure, its layers in parallel" -body {
    list [format %.2f [::farbit::hand_ohms 1280 {metal5 3.0 metal1 0.48}]] \
        [format %.2f [::farbit::hand_ohms 1280 {metal5 3.0 metal4 2.2 metal1 0.48}]] \
        [format %.2f [::farbit::hand_ohms 640 {metal5 3.0}]]
} -result {33.29 20.17 18.77}

test farbit-hand-bad "no layer, a layer of no sheet resistance, a garbled width or length fails" -body {
    list [catch {::farbit::hand_ohms 1280 {}} message] $message \
        [catch {::farbit::hand_ohms 1280 {metal9 3.0}} message] $message \
        [catch {::farbit::hand_ohms 1280 {metal5 x}} message] $message \
        [catch {::farbit::hand_ohms 0 {metal5 3.0}} message] $message
} -result {1 {farbit: garbled bar layers ''} 1 {farbit: no sheet resistance of metal9} 1 {farbit: garbled width 'x' of metal5} 1 {farbit: garbled bar length '0'}}

# the bench's bound is 20% of the hand figure either way
test farbit-check-bar "a bar just inside 20% of its hand figure either way passes, just past it fails" -body {
    lmap ohms {80.1 119.9 79.9 120.1} {catch {::farbit::check_bar VDD $ohms 100.0}}
} -result {0 0 1 1}

test farbit-check-bar-bad "the message of a miss, and a garbled or missing figure fails" -body {
    list [catch {::farbit::check_bar VDD 8.54 33.29} message] $message \
        [catch {::farbit::check_bar VSS nan 33.29} message] $message \
        [catch {::farbit::check_bar VSS 33.0 ""} message] $message
} -result {1 {farbit: the VDD bar measures 8.54 ohms from end to end, against 33.29 ohms by hand} 1 {farbit: garbled resistance 'nan' of the VSS bar} 1 {farbit: garbled resistance '' of the VSS bar}}

# Second simulation of the bar figure: a network whose resistance is known
# by hand, 2 + 3 ohms in series for VDD with a dead end beside, and two
# 4 ohm resistors in parallel for VSS
test farbit-bar-ohms "ngspice's end-to-end resistance of each supply's network" -body {
    set text [join {
        "Rfarbit_VDD_1 VDD a 2" "Rfarbit_VDD_2 a VDD_RIGHT 3" "Rfarbit_VDD_3 a b 5"
        "Rfarbit_VSS_1 VSS VSS_RIGHT 4" "Rfarbit_VSS_2 VSS_RIGHT VSS 4"
    } \n]
    set ohms [::farbit::bar_ohms $text [ebtest::workdir farbit-ohms]]
    lmap supply {VDD VSS} {format %.4f [dict get $ohms $supply]}
} -result {5.0000 2.0000}

test farbit-bar-ohms-bad "a supply without a network fails" -body {
    list [catch {::farbit::bar_ohms "Rfarbit_VDD_1 VDD VDD_RIGHT 2" [ebtest::workdir farbit-ohms]} message] $message
} -result {1 {farbit: the netlist has no network of VSS}}

# The bars of a real 16-slice tile against their hand figures.  The same
# netlist with its well as Magic extracts it carries VDD along the bank
# through the well and must fail.
test farbit-bars-extracted "each bar of the tiled bank within 20% of its hand figure; the well left whole fails" -body {
    set work [ebtest::workdir farbit-bars]
    set built [::farbit::build $work]
    lassign [::farbit::fed_bank $built] whole - - - - located
    set bars [::farbit::bars [::jobs::read_file [dict get $built left log]]]
    set split [::farbit::split_wells $whole ebtaper_bank16 $located [dict get $bars VDD] 16]
    set result {}
    foreach {name netlist} [list split $split whole $whole] {
        set ohms [::farbit::bar_ohms $netlist [file join $work ohms_$name]]
        foreach supply {VDD VSS} {
            lassign [dict get $bars $supply] x1 - x2
            set hand [::farbit::hand_ohms [expr {$x2 - $x1}] [::farbit::bar_layers]]
            lappend result [catch {::farbit::check_bar $supply [dict get $ohms $supply] $hand}]
        }
    }
    set result
} -result {0 0 1 0}

# Second simulation: the bench's deck on the extracted slice, the netlist
# that its Liberty was characterised on, must give the Liberty's figures;
# an edge or sense swapped, or a transition taken between other levels,
# would not
test farbit-slice-second "the deck on the extracted slice gives its typical Liberty within 1%" -body {
    set work [ebtest::workdir farbit-slice]
    set header [file join $work header.spice]
    set fd [open $header w]
    puts $fd ".lib cornerMOShv.lib mos_tt\n.temp 25"
    close $fd
    set netlist [ebtest::path build extracted ebtaper_slice.spice]
    set ports [::jobs::ports [::jobs::read_file $netlist] ebtaper_slice]
    set fd [open [file join $work farbit.sp] w]
    puts -nonewline $fd [::farbit::deck typ_3p30V_25C 3.3 $header $netlist ebtaper_slice $ports {} \
        {vdd_port vdd vss_port 0} $loads]
    close $fd
    ::jobs::run [list $work] farbit.sp farbit.log 1
    set measured [::farbit::measures [::jobs::read_file [file join $work farbit.log]]]
    set deviations [::farbit::deviations $measured [::farbit::liberty [ebtest::path build lib ebtaper_slice_typ_3p30V_25C.lib] $loads]]
    dict filter $deviations script {figure value} {expr {abs($value) > 1.0}}
} -result {}

cleanupTests
