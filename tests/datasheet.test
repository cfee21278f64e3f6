package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char datasheet.tcl]

set corners {typ_3p30V_25C slow_3p00V_25C}
proc libs {prefix} {
    lmap corner $::corners {ebtest::path lib ${prefix}_$corner.lib}
}
set liberty [concat [libs ebtaper] [libs ebtaper_slice] [libs ebtaper_bank2]]
set context [::datasheet::context {ebtaper_inv_1 ebtaper_nand2_1 ebtaper_dlhrq_1 ebtaper_tap ebtaper_bank2} $liberty]

# a copy of a Liberty file as another corner
proc as_corner {file corner dir} {
    set text [ebtest::slurp $file]
    set from [lindex [regexp -inline {default_operating_conditions : (\w+);} $text] 1]
    set out [file join $dir [string map [list $from $corner] [file tail $file]]]
    set fd [open $out w]
    puts -nonewline $fd [string map [list $from $corner] $text]
    close $fd
    return $out
}

test datasheet-pages "every page of the library, the slice and the bank fits 70 lines" -body {
    set every [::datasheet::context {ebtaper_inv_1 ebtaper_inv_8 ebtaper_nand2_1 ebtaper_nor2_1 ebtaper_dlhrq_1
        ebtaper_tiehi ebtaper_tap ebtaper_fill_1 ebtaper_endcap ebtaper_slice ebtaper_bank2} $liberty]
    lmap name {ebtaper_inv_1 ebtaper_nand2_1 ebtaper_dlhrq_1 ebtaper_tiehi ebtaper_tap ebtaper_slice ebtaper_bank2} {
        expr {[llength [::datasheet::page $name $every]] <= 70}
    }
} -result {1 1 1 1 1 1 1}

# the slice's and the bank's real arcs at four corners: the hot corners'
# tables are the slow corner's, so the slowest stays slow_3p00V_25C
test datasheet-four-corners "the slice and the bank at four corners still fit, each corner a column" -body {
    set dir [ebtest::workdir datasheet-four]
    set four {}
    foreach prefix {ebtaper ebtaper_slice ebtaper_bank2} {
        lappend four {*}[libs $prefix]
        foreach corner {slow_3p00V_125C fast_3p60V_m40C} {
            lappend four [as_corner [ebtest::path lib ${prefix}_slow_3p00V_25C.lib] $corner $dir]
        }
    }
    set hot [::datasheet::context {ebtaper_bank2} $four [ebtest::path tests cases datasheet_spec_four.csv]]
    set slice [::datasheet::page ebtaper_slice $hot]
    set bank [::datasheet::page ebtaper_bank2 $hot]
    list [llength $slice] [llength $bank] [llength [lsearch -all $slice "| fast_3p60V_m40C *"]] \
        [regexp {C fast_3p60V_m40C} [join $slice \n]]
} -result {69 70 1 1}

test datasheet-limit "a page past the limit fails and names its length rather than dropping a row" -body {
    set ::datasheet::limit 66
    catch {::datasheet::page ebtaper_slice $context} message
    set ::datasheet::limit 70
    set message
} -result {datasheet: ebtaper_slice's page needs 67 lines, more than 66}

test datasheet-unclosed "a Liberty file with an unclosed group fails" -body {
    ::datasheet::context {ebtaper_inv_1} [list [ebtest::path tests cases datasheet_unclosed.lib]]
} -returnCodes error -match glob -result "*datasheet_unclosed.lib: parse error at *"

test datasheet-missing-value "a table with a value missing fails with its table" -body {
    set dir [ebtest::workdir datasheet-missing]
    set text [ebtest::slurp [ebtest::path lib ebtaper_typ_3p30V_25C.lib]]
    set at [string first "values (" $text [string first "cell (ebtaper_inv_1)" $text]]
    regexp -start $at -indices {"[-0-9.e]+, } $text entry
    set text [string replace $text [expr {[lindex $entry 0] + 1}] [lindex $entry 1] ""]
    set file [file join $dir ebtaper_typ_3p30V_25C.lib]
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
    ::datasheet::page ebtaper_inv_1 [::datasheet::context {ebtaper_inv_1} [list $file]]
} -returnCodes error -match glob -result {datasheet: a cell_rise table of delay_7x7 cannot be read: values has 48 entries, index 7 x 7 needs 49}

test datasheet-missing-lef "a missing LEF fails" -body {
    ::datasheet::context {ebtaper_inv_9} $liberty
} -returnCodes error -match glob -result {datasheet: */build/lef/ebtaper_inv_9.lef is missing}

test datasheet-absent-cell "a logic cell absent from every Liberty file fails" -body {
    ::datasheet::page ebtaper_nand2_1 [::datasheet::context {ebtaper_nand2_1} [libs ebtaper_slice]]
} -returnCodes error -result {datasheet: no Liberty file holds ebtaper_nand2_1}

test datasheet-missing-spec "a missing or garbled figure of the specification fails" -body {
    set dir [ebtest::workdir datasheet-spec]
    set fd [open [file join $dir spec.csv] w]
    puts $fd "row,where,value,unit\ntaper_pgate_error,typ_3p30V_25C,5.48,%"
    close $fd
    set fd [open [file join $dir garbled.csv] w]
    puts $fd "row,where,value,unit\ntaper_pgate_error,typ_3p30V_25C,five,%"
    close $fd
    list [catch {::datasheet::page ebtaper_slice [::datasheet::context {} $liberty [file join $dir spec.csv]]} message] $message \
        [catch {::datasheet::spec_figures [file join $dir garbled.csv]} message] [string match "datasheet: garbled line of *" $message] \
        [catch {::datasheet::spec_figures [file join $dir none.csv]} message] [string match "datasheet: * is missing or unreadable" $message]
} -result {1 {datasheet: char/results/spec.csv has no taper_pgate_error at slow_3p00V_25C} 1 1 1 1}

# picks of the least, greatest and slowest, with unequal values in both orders
test datasheet-leakage-range "the least and greatest leakage state, whichever comes first" -body {
    proc leak {pairs} {
        set items {}
        foreach {value when} $pairs {
            lappend items [dict create kind group type leakage_power args {} items [list \
                [dict create kind simple name value value $value] [dict create kind simple name when value $when]]]
        }
        return [dict create kind group type cell args x items $items]
    }
    list [::datasheet::leakage_range [leak {2.5 A 0.5 !A 1.0 B}]] [::datasheet::leakage_range [leak {1.0 B 0.5 !A 2.5 A}]] \
        [catch {::datasheet::leakage_range [leak {x A}]} message] $message
} -result {{0.5 !A 2.5 A} {0.5 !A 2.5 A} 1 {datasheet: a leakage state has the value 'x'}}

test datasheet-slowest "the corner with the greatest delay, in either order; none fails" -body {
    list [::datasheet::slowest {typ 0.4 slow 0.6 hot 0.5}] [::datasheet::slowest {hot 0.5 slow 0.6 typ 0.4}] \
        [::datasheet::slowest {typ 0.7 slow 0.6}] [catch {::datasheet::slowest {}} message] $message
} -result {slow slow typ 1 {datasheet: no corner to choose the slowest from}}

test datasheet-truth "a function's truth table; an unreadable function fails" -body {
    list [::datasheet::truth {A B} {!(A&B)}] [::datasheet::truth {D IQ} {!D&IQ}] \
        [catch {::datasheet::truth {A} {A+B}} message] $message
} -result {{{0 0 1} {0 1 1} {1 0 1} {1 1 0}} {{0 0 0} {0 1 1} {1 0 0} {1 1 0}} 1 {datasheet: function 'A+B' cannot be read}}

# The figures a page derives: the sites from the LEF width, the area, and
# the energy as rise plus fall power of the Liberty at one point.  By hand
# from lib/ebtaper_typ_3p30V_25C.lib, ebtaper_nand2_1, A to Y at 0.06 ns
# and 0.03 pF: rise_power and fall_power read at that point and added.
test datasheet-derived "sites, area and energy of ebtaper_nand2_1 against a hand calculation" -body {
    set page [join [::datasheet::page ebtaper_nand2_1 $context] \n]
    set library [::libreader::read [ebtest::path lib ebtaper_typ_3p30V_25C.lib]]
    set cell [lindex [::libreader::named $library cell ebtaper_nand2_1] 0]
    set pin [lindex [::libreader::pin_groups $cell Y] 0]
    set hand 0
    foreach group [::libreader::related $pin internal_power A] {
        foreach kind {rise_power fall_power} {
            set data [::libreader::table $library [lindex [::libreader::groups $group $kind] 0]]
            set i [lsearch -real [lindex [dict get $data indexes] 0] 0.06]
            set j [lsearch -real [lindex [dict get $data indexes] 1] 0.03]
            set hand [expr {$hand + [lindex [dict get $data rows] $i $j]}]
        }
    }
    list [regexp {\(21.77 um², 6 sites of ebtaper_hvsite\)} $page] [expr {2.88 / 0.48}] \
        [regexp "\\| typ_3p30V_25C \\|\[^\\n\]*\\| [::datasheet::num [expr {$hand * 1000}]] \\|" $page] \
        [expr {$hand > 0.02 && $hand < 0.1}]
} -result {1 6.0 1 1}

test datasheet-bank-bits "the bank's bits and pads from its LEF and the slice's" -body {
    regexp {Bit k of every bus is slice k, from 0.48 \+ 80 k um of the bank's left edge, under pad k of the side \(k from 0 to 1\)} \
        [join [::datasheet::page ebtaper_bank2 $context] \n]
} -result 1

cleanupTests
