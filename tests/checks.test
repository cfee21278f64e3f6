package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char checks compare.tcl]

set timing_log [ebtest::slurp [ebtest::path tests cases checks_timing_nand2.out]]
set energy_log [ebtest::slurp [ebtest::path tests cases checks_energy_nor2.out]]
set hidden_log [ebtest::slurp [ebtest::path tests cases checks_hidden_latch.out]]

proc library {name} {
    ::libreader::read [ebtest::path tests cases libcheck_$name.lib]
}

proc verdict {liberty simulated tolerance} {
    lindex [::checks::judge $liberty $simulated $tolerance] 0
}

proc delay_figure {edge liberty} {
    dict create kind delay edge $edge liberty $liberty tolerance 0.05
}

# verdicts of the two delays of a timing_nand2 output against Liberty values
proc timing_verdicts {text fall rise} {
    set values [::checks::measures timing_nand2 $text]
    lmap {edge liberty} [list fall $fall rise $rise] {
        set figure [delay_figure $edge $liberty]
        verdict $liberty [::checks::simulated $figure $values 3.3] 0.05
    }
}

# tolerances

test checks-judge-five-inside "just inside 5%, above and below" -body {
    list [verdict 1.049 1.0 0.05] [verdict 0.951 1.0 0.05]
} -result {pass pass}

test checks-judge-five-outside "just outside 5%, above and below" -body {
    list [verdict 1.051 1.0 0.05] [verdict 0.949 1.0 0.05]
} -result {fail fail}

test checks-judge-ten-inside "just inside 10%, above and below" -body {
    list [verdict 1.099 1.0 0.10] [verdict 0.901 1.0 0.10]
} -result {pass pass}

test checks-judge-ten-outside "just outside 10%, above and below" -body {
    list [verdict 1.101 1.0 0.10] [verdict 0.899 1.0 0.10]
} -result {fail fail}

test checks-judge-factor-two "a factor of two fails either way" -body {
    list [verdict 2.0 1.0 0.10] [verdict 1.0 2.0 0.10] [verdict 0.0106 0.0053 0.05]
} -result {fail fail fail}

test checks-judge-garbled "no number or a zero simulation is no verdict" -body {
    lmap pair {{"" 1.0} {1.0 failed} {1.0 0} {nan 1.0}} {
        catch {::checks::judge {*}$pair 0.05}
    }
} -result {1 1 1 1}

# the deck's measures

test checks-edges "delays of the right edges pass" -body {
    timing_verdicts $timing_log 1.5072 1.29807
} -result {pass pass}

test checks-edges-exchanged "rise and fall exchanged fail" -body {
    timing_verdicts [string map {fall_ rise_ rise_ fall_} $timing_log] 1.5072 1.29807
} -result {fail fail}

test checks-measure-failed "a failed measure fails" -body {
    ::checks::measures timing_nand2 [regsub -line {^fall_delay .*$} $timing_log {fall_delay          =  failed}]
} -returnCodes error -result "checks: timing_nand2 measure fall_delay is failed"

test checks-measure-missing "a missing measure fails" -body {
    ::checks::measures timing_nand2 [regsub -line {^rise_slew .*$} $timing_log {}]
} -returnCodes error -result "checks: timing_nand2 printed no rise_slew"

test checks-measure-empty "an empty ngspice output fails" -body {
    ::checks::measures energy_nor2 ""
} -returnCodes error -result "checks: energy_nor2 printed no fall_charge"

test checks-settled-limits "levels just inside 1% of the rails pass" -body {
    ::checks::settled timing_nand2 {low_level 0.0329 high_level 3.2671} 3.3 0.02
} -result {}

test checks-settled-low "an output above 1% at the low level fails" -body {
    ::checks::settled timing_nand2 {low_level 0.0331 high_level 3.3} 3.3 0.02
} -returnCodes error -result "checks: timing_nand2 has not settled, low_level is 0.0331"

test checks-settled-high "an output below 99% at the high level fails" -body {
    ::checks::settled timing_nand2 {low_level 0 high_level 3.2669} 3.3 0.02
} -returnCodes error -result "checks: timing_nand2 has not settled, high_level is 3.2669"

test checks-input-slew "an input ramp off the table's slew by more than 1% fails" -body {
    list [catch {::checks::settled timing_inv {low_level 0 high_level 3.3 input_slew 3.029e-9} 3.3 3.0}] \
        [catch {::checks::settled timing_inv {low_level 0 high_level 3.3 input_slew 3.031e-9} 3.3 3.0}]
} -result {0 1}

# figures from measures

test checks-energy "rise plus fall energy less leakage and the load's C V^2" -body {
    set values [::checks::measures energy_nor2 $energy_log]
    format %.6f [::checks::energy $values 3.3 30e-15 1e-9 6.25e-9 11.5e-9]
} -result 0.106366

test checks-energy-leakage-limit "leakage just under 1% of the switching energy passes" -body {
    set values [::checks::measures energy_nor2 $energy_log]
    dict set values high_current -6.0e-8
    dict set values low_current 0
    format %.5f [::checks::energy $values 3.3 30e-15 1e-9 6.25e-9 11.5e-9]
} -result 0.10533

test checks-energy-unsettled "leakage of 1% of the switching energy or more fails" -body {
    set values [::checks::measures energy_nor2 $energy_log]
    dict set values high_current -6.2e-8
    dict set values low_current 0
    ::checks::energy $values 3.3 30e-15 1e-9 6.25e-9 11.5e-9
} -returnCodes error -match glob -result "checks: leakage is *% of the switching energy"

# By hand at 0.35 ns: GATE rising draws 3.33831e-14 C, 0.110164 pJ, and
# falling 4.62415e-14 C, 0.152597 pJ; the static copy's 0.768 pA over the
# 4.35 ns windows is 1.1e-20 J.
test checks-hidden "each GATE edge's energy less leakage, by hand" -body {
    set values [::checks::measures hidden_latch $hidden_log]
    lmap edge {rise fall} {
        format %.6f [::checks::hidden $values 3.3 $edge 1e-9 5.35e-9 9.7e-9]
    }
} -result {0.110164 0.152597}

test checks-hidden-exchanged "rise and fall exchanged, or doubled, fail" -body {
    set values [::checks::measures hidden_latch $hidden_log]
    set rise [::checks::hidden $values 3.3 rise 1e-9 5.35e-9 9.7e-9]
    set fall [::checks::hidden $values 3.3 fall 1e-9 5.35e-9 9.7e-9]
    list [verdict 0.111589 $fall 0.10] [verdict 0.153379 $rise 0.10] [verdict [expr {2 * 0.111589}] $rise 0.10] \
        [verdict 0.111589 $rise 0.10] [verdict 0.153379 $fall 0.10]
} -result {fail fail fail pass pass}

test checks-hidden-leakage "leakage of 1% of an edge's energy or more fails" -body {
    set values [::checks::measures hidden_latch $hidden_log]
    dict set values static_current -7.8e-8
    ::checks::hidden $values 3.3 rise 1e-9 5.35e-9 9.7e-9
} -returnCodes error -match glob -result "checks: leakage is *% of the rise energy"

test checks-hidden-moved "a Q that moved fails" -body {
    set values [::checks::measures hidden_latch $hidden_log]
    ::checks::settled hidden_latch [dict replace $values q_peak 0.04] 3.3 0.35
} -returnCodes error -result "checks: hidden_latch has not settled, q_peak is 0.04"

test checks-capacitance "mean charge of both swings over the swing" -body {
    format %.6f [::checks::simulated {kind capacitance} {rise_charge -1.65e-14 fall_charge 1.67e-14} 3.3]
} -result 0.005030

test checks-leakage "supply current times VDD in pW" -body {
    format %.4f [::checks::simulated {kind leakage} {supply_current 9.0e-14} 3.3]
} -result 0.2970

test checks-point "the point deck holds the corner and the edge times" -body {
    set deck [::checks::point_deck timing_nand2 0.06 0.3]
    list [regexp -line {^\.lib cornerMOShv\.lib mos_tt$} $deck] [regexp -line {^\.temp 25$} $deck] \
        [regexp -line {^\.param vdd=3.3 slew=6\.000000e-11 load=3\.000000e-13$} $deck] \
        [regexp -line {^\.param ramp=1\.000000e-10 first=1\.000000e-09 second=1\.830000e-08 } $deck]
} -result {1 1 1 1}

# Liberty entries

test checks-entry-edges "entries at the first and the last index" -body {
    set library [library clean]
    list [::checks::entry $library case_nand2 Y A cell_fall 0 end] \
        [::checks::entry $library case_nand2 Y A cell_fall end 0] \
        [::checks::leakage $library case_nand2 A&!B]
} -result {{0.02 0.1 0.250} {0.5 0.001 0.045} 12.3}

test checks-entry-missing-table "a missing table fails" -body {
    ::checks::entry [library no_arc_table] case_nand2 Y B fall_transition 0 end
} -returnCodes error -result "checks: the Liberty has no case_nand2 B->Y fall_transition table"

test checks-entry-outside "an entry past the table fails" -body {
    ::checks::entry [library clean] case_nand2 Y A cell_fall 0 3
} -returnCodes error -result "checks: case_nand2 A->Y cell_fall has no entry at 0, 3"

test checks-entry-power "a missing internal_power fails" -body {
    ::checks::entry [library no_internal_power] case_nand2 Y B rise_power 0 0
} -returnCodes error -result "checks: the Liberty has no case_nand2 B->Y rise_power table"

test checks-entry-capacitance "a missing pin capacitance fails" -body {
    ::checks::capacitance [library no_pin_capacitance] case_nand2 B
} -returnCodes error -result "checks: the Liberty has no capacitance of case_nand2 B"

test checks-entry-leakage "a missing leakage state fails" -body {
    ::checks::leakage [library no_leakage_state] case_nand2 A&B
} -returnCodes error -result "checks: the Liberty has no leakage_power of case_nand2 for A&B"

test checks-entry-figures "a library without our cells has no figures" -body {
    ::checks::figures [library clean]
} -returnCodes error -result "checks: the Liberty has no ebtaper_nand2_1 A->Y cell_fall table"

test checks-corner "a Liberty of another supply fails" -body {
    ::checks::run [ebtest::path tests cases libcheck_clean.lib] [ebtest::workdir checks]
} -returnCodes error -match glob -result "checks: *libcheck_clean.lib has nom_voltage '', the decks run at 3.3 V"

test checks-missing-library "a missing Liberty fails" -body {
    ::checks::run [ebtest::path build tests checks absent.lib] [ebtest::workdir checks]
} -returnCodes error -match glob -result "checks: * is missing"

# the second simulation against the built typical Liberty

test checks-typical "every figure of the typical Liberty within its tolerance" -body {
    set rows [::checks::run [ebtest::path build lib ebtaper_typ_3p30V_25C.lib] [ebtest::workdir checks]]
    set failing {}
    foreach row $rows {
        if {[lindex $row end] ne "pass"} {lappend failing $row}
    }
    list [llength $rows] $failing
} -result {9 {}}

cleanupTests
