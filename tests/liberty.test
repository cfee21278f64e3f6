package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char liberty.tcl]
source [ebtest::path char verilog.tcl]

set log [ebtest::slurp [ebtest::path tests cases liberty_inv_typ.out]]

test liberty-states "every input state, in the cell's pin order" -body {
    lmap state [::liberty::states {A B}] {::liberty::when $state}
} -result {!A&!B !A&B A&!B A&B}

test liberty-parse "the leak and point lines of a job" -body {
    set measures [::liberty::parse $log ebtaper_inv_1]
    list [dict size [dict get $measures leak]] [dict size [dict get $measures point A]]
} -result {2 49}

test liberty-missing-point "a missing table point fails" -body {
    ::liberty::parse [regsub -line {^point A 3 4 .*$} $log {}] ebtaper_inv_1
} -returnCodes error -result "liberty: ebtaper_inv_1: no point A 3 4"

test liberty-failed-measure "a point with a failed measure fails" -body {
    ::liberty::parse [regsub -line {^(point A 6 6) \S+ } $log {\1 }] ebtaper_inv_1
} -returnCodes error -match glob -result "liberty: ebtaper_inv_1: unparsed line 'point A 6 6 *"

test liberty-text-leak "a leakage that is not a number fails" -body {
    ::liberty::parse [regsub -line {^leak 2 .*$} $log {leak 2 nan}] ebtaper_inv_1
} -returnCodes error -result "liberty: ebtaper_inv_1: unparsed line 'leak 2 nan'"

test liberty-missing-leak "a missing leakage state fails" -body {
    ::liberty::parse [regsub -line {^leak 1 .*$} $log {}] ebtaper_inv_1
} -returnCodes error -result "liberty: ebtaper_inv_1: no leakage of state 1"

# Hand arithmetic at slew 0.02 ns, load 0.001 pF, 3.3 V: the rising output
# window draws 1.59504e-14 C, so 5.26363e-14 J, less the load's
# 1e-15 F x 3.3^2 = 1.089e-14 J gives 0.0417463 pJ; the falling window
# returns 3.65375e-15 C, -0.0120574 pJ.  Leakage over about 1 ns is below
# 1e-21 J.
test liberty-energy "rise and fall energy of one point by hand" -body {
    set figures [::liberty::figures [::liberty::parse $log ebtaper_inv_1] \
        ebtaper_inv_1 typ_3p30V_25C]
    set pin [dict get $figures pins A]
    list [format %.5f [lindex [dict get $pin rise_power] 0 0]] \
        [format %.5f [lindex [dict get $pin fall_power] 0 0]] \
        [format %.5f [lindex [dict get $pin cell_rise] 0 0]] \
        [format %.4f [dict get $pin rise_capacitance]]
} -result {0.04175 -0.01206 0.02623 0.0050}

test liberty-leakage "leakage per state in pW and their mean" -body {
    set figures [::liberty::figures [::liberty::parse $log ebtaper_inv_1] \
        ebtaper_inv_1 typ_3p30V_25C]
    list [format %.4f [dict get $figures leak !A]] [format %.4f [dict get $figures leak A]] \
        [format %.4f [dict get $figures cell_leakage]]
} -result {0.2770 0.7563 0.5167}

test liberty-step-limits "the time step stays between 1 and 50 ps" -body {
    list [lindex [::liberty::timing 0.02 0.001] end] [lindex [::liberty::timing 3.0 0.3] end] \
        [format %.3g [lindex [::liberty::timing 0.02 0.004] end]]
} -result {1e-12 5e-11 1.2e-12}

# Verilog from the Liberty
set lib [ebtest::slurp [ebtest::path lib ebtaper_typ_3p30V_25C.lib]]

test verilog-cells "each logic cell, no tap" -body {
    dict keys [::verilog::cells $lib]
} -result {ebtaper_inv_1 ebtaper_inv_2 ebtaper_inv_4 ebtaper_inv_8 ebtaper_nand2_1 ebtaper_nor2_1 ebtaper_nand3_1 ebtaper_a21oi_1 ebtaper_buf_1 ebtaper_dlhrq_1 ebtaper_tiehi ebtaper_tielo}

test verilog-module "a primitive and one specify path per input" -body {
    set text [::verilog::module ebtaper_nor2_1 [dict get [::verilog::cells $lib] ebtaper_nor2_1] x.lib]
    list [regexp -line {^  nor \(Y, A, B\);$} $text] \
        [regexp -all -line {^    \([AB] => Y\) = \([0-9.]+, [0-9.]+\);$} $text]
} -result {1 2}

test verilog-entry "the delays are the typical table's entry 2, 2" -body {
    set delays [dict get [::verilog::cells $lib] ebtaper_inv_1 delays Y A]
    set figures [::liberty::figures [::liberty::parse $log ebtaper_inv_1] \
        ebtaper_inv_1 typ_3p30V_25C]
    set rise [lindex [dict get $figures pins A cell_rise] 2 2]
    set fall [lindex [dict get $figures pins A cell_fall] 2 2]
    list [expr {abs([lindex $delays 0] - $rise) < 1e-6}] [expr {abs([lindex $delays 1] - $fall) < 1e-6}]
} -result {1 1}

test verilog-missing-table "a Liberty without a cell_fall table fails" -body {
    set cut [regsub {cell_fall \(delay_7x7\)} $lib {cell_gone (delay_7x7)}]
    ::verilog::module ebtaper_inv_1 [dict get [::verilog::cells $cut] ebtaper_inv_1] x.lib
} -returnCodes error -match glob -result "verilog: ebtaper_inv_1: no cell_fall table for A"

test verilog-zero-delay "a zero delay at the entry fails" -body {
    set start [string first {cell_rise (delay_7x7)} $lib]
    set rows [regexp -all -inline -indices -start [string first values $lib $start] {"[^"]*"} $lib]
    lassign [lindex $rows 2] first last
    ::verilog::cells [string replace $lib $first $last {"0, 0, 0, 0, 0, 0, 0"}]
} -returnCodes error -result "verilog: ebtaper_inv_1: cell_rise of A at entry 2 2 is '0'"

# drives and ties
test liberty-drive-loads "the loads scale with the drive" -body {
    list [::liberty::cell_loads ebtaper_inv_1] [::liberty::cell_loads ebtaper_inv_8]
} -result {{0.001 0.004 0.012 0.03 0.07 0.15 0.3} {0.008 0.032 0.096 0.24 0.56 1.2 2.4}}

test liberty-drive-timing "X8 into 8C is timed as X1 into C" -body {
    expr {[::liberty::timing 0.15 2.4 8] eq [::liberty::timing 0.15 0.3]}
} -result 1

test liberty-tie "a tie's leakage in pW" -body {
    ::liberty::tie_figures "tie 3.3e-13 3.3\n" ebtaper_tiehi typ_3p30V_25C
} -result {leakage 0.33}

test liberty-tie-resolution "below the resolution, or negative, a tie gives the resolution" -body {
    list [::liberty::tie_figures "tie -1.3e-18 3.0\n" ebtaper_tiehi slow_3p00V_25C] \
        [::liberty::tie_figures "tie 4.3e-18 3.3\n" ebtaper_tiehi typ_3p30V_25C]
} -result {{leakage 0.0003} {leakage 0.00033}}

test liberty-tie-level "a tie output just past 1% of the rail fails, just inside passes" -body {
    list [catch {::liberty::tie_figures "tie 3.3e-13 0.034\n" ebtaper_tielo typ_3p30V_25C} message] \
        $message [catch {::liberty::tie_figures "tie 3.3e-13 0.032\n" ebtaper_tielo typ_3p30V_25C}]
} -result {1 {liberty: ebtaper_tielo: Y sits at 0.034 V} 0}

test liberty-tie-garbled "a tie log without its line, or with a word for a number, fails" -body {
    list [catch {::liberty::tie_figures "" ebtaper_tiehi typ_3p30V_25C} a] $a \
        [catch {::liberty::tie_figures "tie failed 3.3\n" ebtaper_tiehi typ_3p30V_25C} b] $b
} -result {1 {liberty: ebtaper_tiehi: no leakage and level line} 1 {liberty: ebtaper_tiehi: no leakage and level line}}

test verilog-tie "a tie is a constant assignment" -body {
    set cells [::verilog::cells $lib]
    list [regexp -line {^  assign Y = 1'b1;$} [::verilog::module ebtaper_tiehi [dict get $cells ebtaper_tiehi] x.lib]] \
        [regexp -line {^  assign Y = 1'b0;$} [::verilog::module ebtaper_tielo [dict get $cells ebtaper_tielo] x.lib]]
} -result {1 1}

test verilog-tie-function "a tie whose function is the other level fails" -body {
    set info [dict get [::verilog::cells $lib] ebtaper_tiehi]
    ::verilog::module ebtaper_tiehi [dict replace $info function {"0"}] x.lib
} -returnCodes error -result {verilog: ebtaper_tiehi: function "0" does not match tiehi}

cleanupTests
