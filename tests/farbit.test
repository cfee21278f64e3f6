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

test farbit-report "the judged figure from both ends, the left-end figure beside it" -body {
    set lines [split [::farbit::report [list ends [scaled $table pgate_fall_slew 1.02] \
        left [scaled $table pgate_fall_slew 1.05]] $table] \n]
    list [lsearch -inline $lines "deviation_pct = *"] [lsearch -inline $lines "deviation_left_pct = *"] \
        [lsearch -inline $lines "ends_pgate_fall_slew_pct = *"]
} -result {{deviation_pct = 2.000} {deviation_left_pct = 5.000} {ends_pgate_fall_slew_pct = 2.00}}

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

test farbit-feeds "the outermost kept nodes on the bar's centre line; the port, other lines and dropped nodes are passed over" -body {
    ::farbit::feeds [::farbit::res_nodes $resistance] $netlist VDD {0.48 5.66 1280.48 7.86}
} -result {left VDD__label9xn1 right VDD__label9xn2 left_x 38.08 right_x 1251.04}

test farbit-feeds-bad "a supply with no network, or fewer than two kept nodes on its bar, fails" -body {
    set nodes [::farbit::res_nodes $resistance]
    list [catch {::farbit::feeds $nodes $netlist VSS {0.48 0.3 1280.48 2.5}} message] $message \
        [catch {::farbit::feeds $nodes [string map {VDD__label9xn2 VDD__label9xt5} $netlist] VDD {0.48 5.66 1280.48 7.86}} message] $message
} -result {1 {farbit: the netlist has no resistor network of VSS} 1 {farbit: VDD has fewer than two nodes on its bar}}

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
