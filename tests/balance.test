package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char balance.tcl]

set good [ebtest::slurp [ebtest::path tests cases balance_typ.out]]

test balance-parse "every cell and input gets its fall and rise" -body {
    set result [::balance::parse $good]
    list [dict size $result] [dict get $result {ebtaper_inv_1 A}]
} -result {5 {1.144627e-10 1.124805e-10}}

test balance-edges "fall and rise are not exchanged" -body {
    lassign [dict get [::balance::parse $good] {ebtaper_nor2_1 A}] fall rise
    list [expr {$fall > $rise}]
} -result 1

test balance-missing "a missing measure fails" -body {
    ::balance::parse [regsub -line {^rise_nor2_1_b .*$} $good {}]
} -returnCodes error -result "balance: no measure rise_nor2_1_b in the ngspice output"

test balance-failed "a failed measure fails" -body {
    ::balance::parse [regsub -line {^fall_inv_1_a .*$} $good {fall_inv_1_a        =  failed}]
} -returnCodes error -result "balance: measure fall_inv_1_a is failed"

test balance-nan "a NaN delay fails" -body {
    ::balance::parse [regsub -line {^rise_inv_1_a .*$} $good {rise_inv_1_a        =  nan}]
} -returnCodes error -result "balance: measure rise_inv_1_a is nan"

test balance-zero "a zero delay fails" -body {
    ::balance::parse [regsub -line {^fall_inv_1_a .*$} $good {fall_inv_1_a        =  0.0}]
} -returnCodes error -result "balance: measure fall_inv_1_a is 0.0"

test balance-smallest "the smallest positive delay is taken" -body {
    lindex [dict get [::balance::parse [regsub -line {^fall_inv_1_a .*$} $good \
        {fall_inv_1_a        =  1e-15}]] {ebtaper_inv_1 A}] 0
} -result 1e-15

test balance-no-netlist "a missing extracted netlist fails" -body {
    set saved $::balance::root
    set ::balance::root [ebtest::workdir balance-no-netlist]
    set status [catch {::balance::run [file join $::balance::root out]} message]
    set ::balance::root $saved
    list $status [string match "balance: * is missing; run signoff extract first" $message]
} -result {1 1}

test balance-deck "the deck loads the corner's models and drives each input" -body {
    set deck [::balance::deck slow_3p00V_25C {a.spice}]
    list [regexp -line {^\.lib cornerMOShv\.lib mos_ss$} $deck] \
        [regexp -line {^vdd vdd 0 3\.0$} $deck] \
        [regexp -all -line {^\.meas tran } $deck]
} -result {1 1 10}

cleanupTests
