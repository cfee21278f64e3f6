package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char libcheck.tcl]

proc case {name} {
    return [ebtest::path tests cases libcheck_$name.lib]
}

proc libcheck {check args} {
    ebtest::run tclsh [ebtest::path char libcheck.tcl] $check {*}$args
}

# status and the findings with the file names taken out
proc findings {check args} {
    lassign [libcheck $check {*}$args] status output
    set lines {}
    foreach line [split $output \n] {
        lappend lines [regsub {^\S+\.lib: } $line {}]
    }
    return [list $status $lines]
}

set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set excerpt [ebtest::path tests fixtures sg13g2_stdcell_typ_excerpt.lib]

# reader

test libcheck-read-groups "cells, pins and attributes of the clean case" -body {
    set library [::libcheck::read [case clean]]
    set cells [::libcheck::cells $library]
    set nand2 [lindex $cells 0]
    list [::libcheck::name $library] [lmap cell $cells {::libcheck::name $cell}] \
        [::libcheck::pins $nand2] [::libcheck::complex $library capacitive_load_unit] \
        [::libcheck::attributes $library time_unit]
} -result {case_typ {case_nand2 case_tap} {A input B input Y output} {{1 pf}} 1ns}

test libcheck-read-table "a table with its own index and one from its template" -body {
    set library [::libcheck::read [case clean]]
    set pin [lindex [::libcheck::pin_groups [lindex [::libcheck::cells $library] 0] Y] 0]
    set timing [lindex [::libcheck::related $pin timing A] 0]
    set own [::libcheck::table $library [lindex [::libcheck::groups $timing cell_rise] 0]]
    set inherited [::libcheck::table $library [lindex [::libcheck::groups $timing rise_transition] 0]]
    list [dict get $own indexes] [dict get $own rows] [dict get $inherited indexes] \
        [lindex [dict get $inherited rows] 1]
} -result {{{0.02 0.5} {0.001 0.01 0.1}} {{0.010 0.030 0.200} {0.040 0.060 0.230}} {{0.02 0.5} {0.001 0.01 0.1}} {0.100 0.1000001 0.320}}

test libcheck-read-kit "the kit's whole typical Liberty is read" -body {
    llength [::libcheck::cells [::libcheck::read $kit_lib]]
} -result 84

test libcheck-read-missing "a missing file fails both checks" -body {
    list [libcheck complete [case absent]] [libcheck sanity [case absent]]
} -result [list [list 1 "[case absent]: cannot be read"] [list 1 "[case absent]: cannot be read"]]

test libcheck-usage "no file is a usage error" -body {
    libcheck complete
} -result {1 {usage: tclsh char/libcheck.tcl complete|sanity LIB...}}

# input states

test libcheck-state-order "states compare as assignments, whatever the order and syntax" -body {
    lmap when {"!A&B" "B&!A" "(B * A')" "B !A"} {::libcheck::state_key [::libcheck::state $when {A B}] {A B}}
} -result {01 01 01 01}

test libcheck-state-garbled "sums, negated groups and dangling operators are no state" -body {
    lmap when {"A|B" "!(A&B)" "A&" "" "A&!A" "(A&B"} {
        catch {::libcheck::state $when {A B}}
    }
} -result {1 1 1 1 1 1}

# completeness

test libcheck-complete-clean "the clean case passes" -body {
    libcheck complete [case clean]
} -result [list 0 "complete: no findings, 2 cells in [case clean]"]

test libcheck-complete-kit "the kit's NAND2, NOR2 and fill cells pass" -body {
    lindex [libcheck complete $excerpt] 0
} -result 0

test libcheck-complete-capacitance "an input without capacitance fails" -body {
    findings complete [case no_pin_capacitance]
} -result {1 {{cell case_nand2 input B has no capacitance}}}

test libcheck-complete-capacitance-zero "a capacitance of zero fails" -body {
    findings complete [case zero_capacitance]
} -result {1 {{cell case_nand2 input B has capacitance '0'}}}

test libcheck-complete-table "an arc without one of its tables fails" -body {
    findings complete [case no_arc_table]
} -result {1 {{cell case_nand2 arc B->Y has no fall_transition table}}}

test libcheck-complete-leakage "a missing leakage state fails" -body {
    findings complete [case no_leakage_state]
} -result {1 {{cell case_nand2 has no leakage_power for A&B}}}

test libcheck-complete-leakage-twice "a state given twice leaves another missing" -body {
    findings complete [case leakage_twice]
} -result {1 {{cell case_nand2 has leakage_power for !A&B twice} {cell case_nand2 has no leakage_power for A&B}}}

test libcheck-complete-leakage-sum "a leakage condition that is no single state fails" -body {
    findings complete [case leakage_sum]
} -result {1 {{cell case_nand2 leakage_power: 'A|B' is not a product of single inputs} {cell case_nand2 has no leakage_power for A&B}}}

test libcheck-complete-leakage-output "a leakage condition on the output fails" -body {
    findings complete [case leakage_output]
} -result {1 {{cell case_nand2 leakage_power: 'A&B&!Y' names Y, which is not an input} {cell case_nand2 has no leakage_power for A&B}}}

test libcheck-complete-power "a missing internal_power fails" -body {
    findings complete [case no_internal_power]
} -result {1 {{cell case_nand2 arc B->Y has no internal_power}}}

test libcheck-complete-short "one value short of index_1 x index_2 fails" -body {
    findings complete [case values_short]
} -result {1 {{cell case_nand2 arc B->Y cell_fall (line 93): values has 5 entries, index 2 x 3 needs 6}}}

test libcheck-complete-long "one value past index_1 x index_2 fails" -body {
    findings complete [case values_long]
} -result {1 {{cell case_nand2 arc B->Y cell_fall (line 93): values has 7 entries, index 2 x 3 needs 6}}}

test libcheck-complete-number "a word among the values fails" -body {
    findings complete [case garbled_number]
} -result {1 {{cell case_nand2 arc A->Y cell_fall (line 70): values: '0.07O' is not a number}}}

test libcheck-complete-corners "both corners list the same cells" -body {
    lindex [libcheck complete [case clean] [case clean]] 0
} -result 0

test libcheck-complete-corner-extra "a cell in one corner only fails, in either order" -body {
    list [findings complete [case clean] [case extra_cell]] \
        [findings complete [case extra_cell] [case clean]]
} -result [lrepeat 2 [list 1 [list "has no cell case_tap_2, which [case extra_cell] has"]]]

# garbled and truncated files

test libcheck-parse-missing-brace "an unclosed group is a parse error" -body {
    list [findings complete [case missing_brace]] [findings sanity [case missing_brace]]
} -result [lrepeat 2 {1 {{parse error at line 133: end of the file inside group library opened on line 2}}}]

test libcheck-parse-extra-brace "a group closed twice is a parse error" -body {
    findings complete [case extra_brace]
} -result {1 {{parse error at line 129: 'cell' after the end of the library group}}}

test libcheck-parse-truncated "a file cut inside a table is a parse error" -body {
    list [findings complete [case truncated]] [findings sanity [case truncated]]
} -result [lrepeat 2 {1 {{parse error at line 73: unterminated string}}}]

# sanity

test libcheck-sanity-clean "the clean case passes, its smallest step included" -body {
    libcheck sanity [case clean]
} -result [list 0 "sanity: no findings, 8 delay and slew tables in [case clean]"]

test libcheck-sanity-kit "the kit's cells pass" -body {
    lindex [libcheck sanity $excerpt] 0
} -result 0

test libcheck-sanity-first "a drop at the first entry fails" -body {
    findings sanity [case rise_first]
} -result {1 {{cell case_nand2 arc A->Y cell_rise (line 60) at input_net_transition 0.02: 0.030 at load 0.01 does not exceed 0.035 at load 0.001}}}

test libcheck-sanity-last "a drop at the last entry fails" -body {
    findings sanity [case fall_last]
} -result {1 {{cell case_nand2 arc B->Y cell_fall (line 93) at input_net_transition 0.5: 0.070 at load 0.1 does not exceed 0.071 at load 0.01}}}

test libcheck-sanity-equal "two equal entries fail" -body {
    findings sanity [case slew_equal]
} -result {1 {{cell case_nand2 arc A->Y fall_transition (line 76) at input_net_transition 0.5: 0.090 at load 0.01 does not exceed 0.090 at load 0.001}}}

test libcheck-sanity-axis "the load axis is taken from the template" -body {
    lindex [libcheck sanity [case load_first]] 0
} -result 0

test libcheck-sanity-no-tables "a library without delay tables passes completeness and fails sanity" -body {
    list [lindex [libcheck complete [case tap_only]] 0] [findings sanity [case tap_only]]
} -result {0 {1 {{no delay or slew tables}}}}

# our own library, both corners

test libcheck-ebtaper "the built library holds our cells and is complete and sane" -body {
    set libraries [lmap corner {typ_3p30V_25C slow_3p00V_25C} {
        ebtest::path build lib ebtaper_$corner.lib
    }]
    set library [::libcheck::read [lindex $libraries 0]]
    list [lmap name {ebtaper_inv_1 ebtaper_nand2_1 ebtaper_nor2_1 ebtaper_tap} {
            llength [::libcheck::named $library cell $name]
        }] [libcheck complete {*}$libraries] [libcheck sanity {*}$libraries]
} -result {{1 1 1 1} {0 {complete: no findings, * cells in *}} {0 {sanity: no findings, * delay and slew tables in *}}} -match glob

cleanupTests
