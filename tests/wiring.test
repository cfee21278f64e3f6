package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char wiring.tcl]

set cases [ebtest::path tests cases wiring]

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# by hand: a = 1; mid = 2 + 0.5 + 0.25 (once, between its own pieces);
# y = 0.5 + 3; vss = 1 + 2; vdd = 3; all = 6.75
test wiring-caps-hand "pieces of a net add up, a capacitor inside one net counts once" -body {
    set caps [::wiring::caps $cases/blk.spice]
    rounded [lmap net {a mid y vss vdd ""} {dict get $caps $net}]
} -result {1.000 2.750 3.500 3.000 3.000 6.750}

# by hand: the inverter puts 0.4 fF on its A and 0.1 fF on its Y, so mid
# carries 0.1 + 0.4 of the cells' own and 2.25 of the block's
test wiring-compare-hand "each net beside the cells' own, and the difference" -body {
    set result [::wiring::compare $cases/blk.spice $cases/blk.cdl $cases blk {A mid Y}]
    lmap net {A mid Y} {rounded [dict get $result $net]}
} -result {{1.000 0.400 0.600} {2.750 0.500 2.250} {3.500 0.100 3.400}}

test wiring-garbled "a capacitor that is no number or has too few nodes fails" -body {
    lmap file {garbled short} {
        list [catch {::wiring::caps $cases/$file.spice} message] [string match "wiring: garbled capacitor*" $message]
    }
} -result {{1 1} {1 1}}

test wiring-missing "a missing netlist, subcircuit or net fails" -body {
    list [catch {::wiring::caps $cases/none.spice}] \
        [catch {::wiring::instances $cases/blk.cdl other}] \
        [catch {::wiring::compare $cases/blk.spice $cases/blk.cdl $cases blk {A nonet}} message] \
        [string match "wiring: no net nonet*" $message]
} -result {1 1 1 1}

test wiring-main-usage "the command without its arguments fails" -body {
    lassign [ebtest::run tclsh [ebtest::path char wiring.tcl] $cases/blk.spice] status output
    list $status [string match "usage:*" $output]
} -result {1 1}

cleanupTests
