package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char drive.tcl]

set good [ebtest::slurp [ebtest::path tests cases drive_typ.out]]

# case number of a cell's input in a given side state, from 1
proc case_of {cell input side} {
    expr {[lsearch -exact [::drive::cases] [list $cell $input $side]] + 1}
}

test drive-parse "every cell and input gets its worst fall and rise" -body {
    set result [::drive::parse $good]
    list [dict keys $result] [lrange [dict get $result {ebtaper_inv_1 A}] 0 1]
} -result {{{ebtaper_inv_1 A} {ebtaper_nand3_1 A} {ebtaper_nand3_1 B} {ebtaper_nand3_1 C} {ebtaper_a21oi_1 A1} {ebtaper_a21oi_1 A2} {ebtaper_a21oi_1 B1}} {1.383051e-10 1.447379e-10}}

test drive-worst "an input with several side states takes the slowest of each edge" -body {
    set k [case_of ebtaper_a21oi_1 B1 {A1 0 A2 0}]
    set text [regsub -line "^rise_$k .*\$" $good "rise_$k = 9e-10"]
    lassign [dict get [::drive::parse $text] {ebtaper_a21oi_1 B1}] fall rise fall_side rise_side
    list $rise $rise_side $fall_side
} -result {9e-10 {A1 0 A2 0} {A1 1 A2 0}}

test drive-missing "a missing measure fails" -body {
    ::drive::parse [regsub -line {^rise_3 .*$} $good {}]
} -returnCodes error -result "drive: no measure rise_3"

test drive-failed "a failed measure fails" -body {
    ::drive::parse [regsub -line {^fall_2 .*$} $good {fall_2              =  failed}]
} -returnCodes error -result "drive: measure fall_2 is 'failed'"

test drive-zero "a zero delay fails" -body {
    ::drive::parse [regsub -line {^fall_1 .*$} $good {fall_1              =  0.0}]
} -returnCodes error -result "drive: measure fall_1 is 0.0"

test drive-ratio "each row is a ratio to the inverter's delay at its corner" -body {
    set report [dict create typ_3p30V_25C [::drive::parse $good]]
    set rows [::drive::rows $report]
    set inverter [lindex $rows 0]
    set nand3_a [lindex $rows 1]
    set fall [lindex [dict get $report typ_3p30V_25C {ebtaper_nand3_1 A}] 0]
    list [llength $rows] [lrange $inverter 5 6] \
        [expr {abs([lindex $nand3_a 5] - $fall / 1.383051e-10) < 1e-12}]
} -result {7 {1.0 1.0} 1}

test drive-deck "the deck ties each side input to its level and loads every output" -body {
    set ports {ebtaper_inv_1 {A Y VDD VSS} ebtaper_nand3_1 {A B C Y VDD VSS}
               ebtaper_a21oi_1 {A1 A2 B1 Y VDD VSS}}
    set deck [::drive::deck slow_3p00V_25C $ports]
    set k [case_of ebtaper_a21oi_1 B1 {A1 1 A2 0}]
    list [regexp -line {^\.lib cornerMOShv\.lib mos_ss$} $deck] \
        [regexp -line {^vdd vdd 0 3\.0$} $deck] \
        [regexp -line "^xu$k vdd 0 in y$k vdd 0 ebtaper_a21oi_1\$" $deck] \
        [regexp -all -line {^xl\d+_\d+ y\d+ z\d+_\d+ vdd 0 ebtaper_inv_1$} $deck] \
        [regexp -all -line {^\.meas tran } $deck]
} -result {1 1 1 36 18}

test drive-no-netlist "a missing extracted netlist fails" -body {
    set saved $::drive::root
    set ::drive::root [ebtest::workdir drive-no-netlist]
    set status [catch {::drive::run [file join $::drive::root out]} message]
    set ::drive::root $saved
    list $status [string match "drive: * is missing; run signoff extract first" $message]
} -result {1 1}

cleanupTests
