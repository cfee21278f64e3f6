package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char liberty_reader.tcl]

proc case {name} {
    return [ebtest::path tests cases libcheck_$name.lib]
}

# The parse error of a text, or its library
proc parsed {text} {
    catch {::libreader::parse $text} result
    return $result
}

# One cell_rise table under a 2 x 3 template, read as a table
proc table_of {template values} {
    set library [::libreader::parse [string map [list TEMPLATE $template VALUES $values] {
        library (t) {
            lu_table_template (delay_2x3) {
                variable_1 : input_net_transition;
                variable_2 : total_output_net_capacitance;
                index_1 ("0.02, 0.5");
                index_2 ("0.001, 0.01, 0.1");
            }
            cell (c) { pin (Y) { timing () { cell_rise (TEMPLATE) { values (VALUES); } } } }
        }
    }]]
    set cell [lindex [::libreader::cells $library] 0]
    set timing [lindex [::libreader::groups [lindex [::libreader::pin_groups $cell Y] 0] timing] 0]
    return [::libreader::table $library [lindex [::libreader::groups $timing cell_rise] 0]]
}

set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# tokens

test libreader-tokens "words, strings and punctuation with their lines; comments and continuations dropped" -body {
    ::libreader::tokens "library (t) \{ /* note */\n  a : \"x, \\\n y\"; // end\n  b (1, 2);\n\}"
} -result {{word library 1} {( ( 1} {word t 1} {) ) 1} {\{ \{ 1} {word a 2} {: : 2} {string {x,  y} 2} {{;} {;} 3} {word b 4} {( ( 4} {word 1 4} {, , 4} {word 2 4} {) ) 4} {{;} {;} 4} {\} \} 5} {end {} 5}}

test libreader-tokens-garbled "an open string or comment and a stray backslash fail" -body {
    lmap text [list "a : \"x" "a /* b" "a \\ b"] {parsed $text}
} -result {{line 1: unterminated string} {line 1: unterminated comment} {line 1: stray backslash}}

# groups and attributes

test libreader-groups "cells, pins and attributes of the clean case" -body {
    set library [::libreader::read [case clean]]
    set cells [::libreader::cells $library]
    set nand2 [lindex $cells 0]
    list [::libreader::name $library] [lmap cell $cells {::libreader::name $cell}] \
        [::libreader::pins $nand2] [::libreader::inputs $nand2] [::libreader::outputs $nand2] \
        [::libreader::complex $library capacitive_load_unit] [::libreader::attributes $library time_unit]
} -result {case_typ {case_nand2 case_tap} {A input B input Y output} {A B} Y {{1 pf}} 1ns}

test libreader-named "a cell by name, and none for a name the file lacks" -body {
    set library [::libreader::read [case clean]]
    list [llength [::libreader::named $library cell case_tap]] [::libreader::named $library cell case_inv]
} -result {1 {}}

test libreader-kit "the kit's whole typical Liberty is read" -body {
    llength [::libreader::cells [::libreader::read $kit_lib]]
} -result 84

# missing or garbled files

test libreader-missing "a missing file fails" -body {
    ::libreader::read [case absent]
} -returnCodes error -result "[case absent]: cannot be read"

test libreader-not-library "a file that does not begin with a library group fails" -body {
    list [parsed "cell (x) \{\}"] [parsed ""]
} -result {{line 1: the file does not begin with a library group} {line 1: the file does not begin with a library group}}

test libreader-unterminated "an unclosed group fails, naming where it opened" -body {
    list [parsed "library (x) \{\n cell (y) \{\n"] [catch {::libreader::read [case missing_brace]} message] $message
} -result [list {line 3: end of the file inside group cell opened on line 2} 1 \
    "[case missing_brace]: parse error at line 133: end of the file inside group library opened on line 2"]

test libreader-extra-brace "a group closed twice fails" -body {
    ::libreader::read [case extra_brace]
} -returnCodes error -result "[case extra_brace]: parse error at line 129: 'cell' after the end of the library group"

test libreader-truncated "a file cut inside a table fails" -body {
    ::libreader::read [case truncated]
} -returnCodes error -result "[case truncated]: parse error at line 73: unterminated string"

test libreader-statements "an attribute without its colon or value and broken arguments fail" -body {
    lmap text [list "library (x) \{ area 5; \}" "library (x) \{ a : ; \}" "library (x y) \{\}" \
            "library (x) \{ b (1, ; \}"] {
        parsed $text
    }
} -result {{line 1: expected ':' or '(' after area, found '5'} {line 1: expected a value for a, found ';'} {line 1: expected ',' or ')' in the arguments of library, found 'y'} {line 1: expected a value in the arguments of b, found ';'}}

# tables

test libreader-table "a table with its own index and one from its template" -body {
    set library [::libreader::read [case clean]]
    set pin [lindex [::libreader::pin_groups [lindex [::libreader::cells $library] 0] Y] 0]
    set timing [lindex [::libreader::related $pin timing A] 0]
    set own [::libreader::table $library [lindex [::libreader::groups $timing cell_rise] 0]]
    set inherited [::libreader::table $library [lindex [::libreader::groups $timing rise_transition] 0]]
    list [dict get $own indexes] [dict get $own rows] [dict get $inherited indexes] \
        [lindex [dict get $inherited rows] 1]
} -result {{{0.02 0.5} {0.001 0.01 0.1}} {{0.010 0.030 0.200} {0.040 0.060 0.230}} {{0.02 0.5} {0.001 0.01 0.1}} {0.100 0.1000001 0.320}}

test libreader-table-count "six values fit 2 x 3, five and seven do not" -body {
    list [dict get [table_of delay_2x3 {"1, 2, 3", "4, 5, 6"}] rows] \
        [catch {table_of delay_2x3 {"1, 2, 3", "4, 5"}} short] $short \
        [catch {table_of delay_2x3 {"1, 2, 3", "4, 5, 6, 7"}} long] $long
} -result {{{1 2 3} {4 5 6}} 1 {values has 5 entries, index 2 x 3 needs 6} 1 {values has 7 entries, index 2 x 3 needs 6}}

test libreader-table-template "a table of a template the file lacks fails" -body {
    table_of delay_7x7 {"1, 2, 3", "4, 5, 6"}
} -returnCodes error -result {template delay_7x7 is not defined}

test libreader-table-garbled "a word, a hex value and an infinite value fail" -body {
    lmap values {{"1, 2, 3", "4, 5, x"} {"1, 2, 3", "4, 5, 0x6"} {"1, 2, 3", "4, 5, 1e400"}} {
        catch {table_of delay_2x3 $values} message
        set message
    }
} -result {{values: 'x' is not a number} {values: '0x6' is not a number} {values: '1e400' is not a number}}

test libreader-number "decimal numbers only" -body {
    lmap value {1 -0.5 .5 2.5e-3 1e299 0x10 inf nan 1e300 "" 1,5} {::libreader::number $value}
} -result {1 1 1 1 1 0 0 0 0 0 0}

# input states

test libreader-state-order "states compare as assignments, whatever the order and syntax" -body {
    lmap when {"!A&B" "B&!A" "(B * A')" "B !A"} {::libreader::state_key [::libreader::state $when {A B}] {A B}}
} -result {01 01 01 01}

test libreader-state-garbled "sums, negated groups and dangling operators are no state" -body {
    lmap when {"A|B" "!(A&B)" "A&" "" "A&!A" "(A&B"} {
        catch {::libreader::state $when {A B}}
    }
} -result {1 1 1 1 1 1}

test libreader-state-text "a state key back as a condition" -body {
    list [::libreader::state_text 01 {A B}] [::libreader::state_text "" {}]
} -result {!A&B {its one state}}

cleanupTests
