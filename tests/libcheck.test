package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc case {name} {
    return [ebtest::path tests cases libcheck_$name.lib]
}

proc libcheck {args} {
    ebtest::run tclsh [ebtest::path char libcheck.tcl] {*}$args
}

# status and the findings with the file names taken out
proc findings {args} {
    lassign [libcheck sanity {*}$args] status output
    set lines {}
    foreach line [split $output \n] {
        lappend lines [regsub {^\S+\.lib: } $line {}]
    }
    return [list $status $lines]
}

set excerpt [ebtest::path tests fixtures sg13g2_stdcell_typ_excerpt.lib]

# passing libraries

test libcheck-clean "the clean case passes, its smallest step included" -body {
    libcheck sanity [case clean]
} -result [list 0 "sanity: no findings, 8 delay and slew tables in [case clean]"]

test libcheck-kit "the kit's NAND2, NOR2 and fill cells pass" -body {
    lindex [libcheck sanity $excerpt] 0
} -result 0

test libcheck-corners "two files are checked together" -body {
    libcheck sanity [case clean] [case clean]
} -result [list 0 "sanity: no findings, 16 delay and slew tables in [case clean], [case clean]"]

# missing or garbled input

test libcheck-missing "a missing file fails" -body {
    libcheck sanity [case absent]
} -result [list 1 "[case absent]: cannot be read"]

test libcheck-usage "no file or another check is a usage error" -body {
    list [libcheck sanity] [libcheck complete [case clean]]
} -result [lrepeat 2 {1 {usage: tclsh char/libcheck.tcl sanity LIB...}}]

test libcheck-missing-brace "an unclosed group fails" -body {
    findings [case missing_brace]
} -result {1 {{parse error at line 133: end of the file inside group library opened on line 2}}}

test libcheck-truncated "a file cut inside a table fails" -body {
    findings [case truncated]
} -result {1 {{parse error at line 73: unterminated string}}}

test libcheck-no-tables "a library without delay tables fails" -body {
    findings [case tap_only]
} -result {1 {{no delay or slew tables}}}

test libcheck-short "one value short of index_1 x index_2 fails" -body {
    findings [case values_short]
} -result {1 {{cell case_nand2 arc B->Y cell_fall (line 93): values has 5 entries, index 2 x 3 needs 6}}}

test libcheck-long "one value past index_1 x index_2 fails" -body {
    findings [case values_long]
} -result {1 {{cell case_nand2 arc B->Y cell_fall (line 93): values has 7 entries, index 2 x 3 needs 6}}}

test libcheck-number "a word among the values fails" -body {
    findings [case garbled_number]
} -result {1 {{cell case_nand2 arc A->Y cell_fall (line 70): values: '0.07O' is not a number}}}

# leakage states

test libcheck-leakage "a missing leakage state fails" -body {
    findings [case no_leakage_state]
} -result {1 {{cell case_nand2 has no leakage_power for A&B}}}

test libcheck-leakage-twice "a state given twice leaves another missing" -body {
    findings [case leakage_twice]
} -result {1 {{cell case_nand2 has leakage_power for !A&B twice} {cell case_nand2 has no leakage_power for A&B}}}

test libcheck-leakage-sum "a leakage condition that is no single state fails" -body {
    findings [case leakage_sum]
} -result {1 {{cell case_nand2 leakage_power: 'A|B' is not a product of single inputs} {cell case_nand2 has no leakage_power for A&B}}}

test libcheck-leakage-output "a leakage condition on the output fails" -body {
    findings [case leakage_output]
} -result {1 {{cell case_nand2 leakage_power: 'A&B&!Y' names Y, which is not an input} {cell case_nand2 has no leakage_power for A&B}}}

test libcheck-leakage-zero "a leakage of zero fails" -body {
    findings [case leakage_zero]
} -result {1 {{cell case_nand2 leakage_power 'A&B' has value '0'}}}

# energy

test libcheck-power "a missing internal_power fails" -body {
    findings [case no_internal_power]
} -result {1 {{cell case_nand2 arc B->Y has no internal_power}}}

test libcheck-power-table "an internal_power without its fall_power table fails" -body {
    findings [case no_fall_power]
} -result {1 {{cell case_nand2 arc B->Y internal_power has no fall_power table}}}

# growth with load

test libcheck-first "a drop at the first entry fails" -body {
    findings [case rise_first]
} -result {1 {{cell case_nand2 arc A->Y cell_rise (line 60) at input_net_transition 0.02: 0.030 at load 0.01 does not exceed 0.035 at load 0.001}}}

test libcheck-last "a drop at the last entry fails" -body {
    findings [case fall_last]
} -result {1 {{cell case_nand2 arc B->Y cell_fall (line 93) at input_net_transition 0.5: 0.070 at load 0.1 does not exceed 0.071 at load 0.01}}}

test libcheck-equal "two equal entries fail" -body {
    findings [case slew_equal]
} -result {1 {{cell case_nand2 arc A->Y fall_transition (line 76) at input_net_transition 0.5: 0.090 at load 0.01 does not exceed 0.090 at load 0.001}}}

test libcheck-axis "the load axis is taken from the template" -body {
    lindex [libcheck sanity [case load_first]] 0
} -result 0

# our own library, both corners

# the latch, whose held states are split by the level of Q
set latch_lib [ebtest::slurp [ebtest::path lib ebtaper_typ_3p30V_25C.lib]]
proc latch_findings {name text} {
    set file [file join [ebtest::workdir libcheck-latch] $name.lib]
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
    lassign [findings $file] status lines
    list $status [lsearch -all -inline $lines "*ebtaper_dlhrq_1*"]
}

test libcheck-latch-level "a held state given at one level of Q only fails" -body {
    latch_findings one_level [regsub {leakage_power \(\) \{\s*value : [^;]*;\s*when : "!D&!GATE&RESET_B&Q";\s*\}} $latch_lib {}]
} -result {1 {{cell ebtaper_dlhrq_1 has leakage_power for !D&!GATE&RESET_B at only 0}}}

test libcheck-latch-whole "a state both whole and split by Q fails" -body {
    latch_findings whole [string map {{when : "!D&GATE&RESET_B";} {when : "!D&!GATE&RESET_B";}} $latch_lib]
} -result {1 {{cell ebtaper_dlhrq_1 has leakage_power for !D&!GATE&RESET_B both whole and split by output} {cell ebtaper_dlhrq_1 has no leakage_power for !D&GATE&RESET_B}}}

test libcheck-latch-energy "an arc with a rise delay and no rise_power fails" -body {
    set at [string first {related_pin : "RESET_B";} $latch_lib [string first internal_power $latch_lib [string first {pin (Q)} $latch_lib]]]
    set cut [string replace $latch_lib $at [expr {[string first rise_power $latch_lib $at] + 9}] \
        {related_pin : "RESET_B";
        fall_power}]
    latch_findings energy $cut
} -result {1 {{cell ebtaper_dlhrq_1 arc RESET_B->Q internal_power has no rise_power table}}}

test libcheck-ebtaper "the built library at both corners is sane" -body {
    libcheck sanity {*}[lmap corner {typ_3p30V_25C slow_3p00V_25C} {
        ebtest::path build lib ebtaper_$corner.lib
    }]
} -result {0 {sanity: no findings, * delay and slew tables in *}} -match glob

cleanupTests
