package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char spec_results.tcl]

proc case {name} {
    return [ebtest::path tests cases $name]
}

set limits [::specresults::limits [ebtest::slurp [ebtest::path signoff ebtaper.limits.toml]]]
set sims [list taper [case spec_sim_taper.csv] powerup [case spec_sim_powerup.csv] \
    farbit [case spec_sim_farbit.csv]]

# The error that collect raises, file names left out
proc collect_error {pairs} {
    if {![catch {::specresults::collect $::limits $pairs} message]} {return "no error"}
    return [regsub -all {/\S+/} $message {}]
}

test spec-bump "the tests' own step of one unit of the last digit" -body {
    lmap printed {5.48 0.4832 274.0 274 3.24984e-05 9.99 -0.29} {
        list [ebtest::bump $printed 1] [ebtest::bump $printed -1]
    }
} -result {{5.49 5.47} {0.4833 0.4831} {274.1 273.9} {275 273} {3.24985e-05 3.24983e-05} {10.00 9.98} {-0.30 -0.28}}

# Limits and the results file

test spec-limits "the corners and rows of the locked limits, in order" -body {
    list [dict get $limits corners] [lmap row [dict get $limits rows] {dict get $row name}] \
        [dict get [lindex [dict get $limits rows] 5] figure] [dict get [lindex [dict get $limits rows] 5] unit]
} -result {{typ_3p30V_25C slow_3p00V_25C} {taper_pgate_error taper_ngate_error pgate_delay ngate_delay break_before_make power_up_off bank_far_bit lsup_delay lsup_vddl_off lsup_vddl_loss} powerup.driver_on_v V}

test spec-collect "the benches' values become one line a row and corner, in the limits' order" -body {
    string equal [join [::specresults::collect $limits $sims] \n]\n [ebtest::slurp [case spec_results_expected.csv]]
} -result 1

test spec-collect-one-bench "a bench alone gives its own rows only" -body {
    lrange [::specresults::collect $limits [list powerup [case spec_sim_powerup.csv]]] 1 end
} -result {row,corner,value,unit power_up_off,typ_3p30V_25C,2.57163e-05,V power_up_off,slow_3p00V_25C,3.24984e-05,V}

test spec-collect-missing "a missing values file fails" -body {
    collect_error [list taper [case spec_sim_taper.csv] farbit [case spec_sim_absent.csv]]
} -result {spec_sim_absent.csv is missing or unreadable}

test spec-collect-unmeasured "a run that left no value fails on its first row" -body {
    collect_error [list taper [case spec_sim_taper.csv] farbit [case spec_sim_unmeasured.csv]]
} -result {spec_sim_unmeasured.csv has no value of bank_far_bit at typ_3p30V_25C}

test spec-collect-garbled "a line short of a field fails" -body {
    collect_error [list taper [case spec_sim_garbled.csv]]
} -result {spec_sim_garbled.csv: line 10 is not 5 fields: 'break_before_make,typ_3p30V_25C,231.8,ps'}

test spec-collect-bad "a foreign header, number, row, corner, netlist or unit, a twice-given or missing value fails" -body {
    set work [ebtest::workdir spec-collect]
    set text [string map {\r\n \n} [ebtest::slurp [case spec_sim_taper.csv]]]
    set results {}
    foreach {name old new} {
        header row,where row,corner
        number 0.4832 0.48.32
        empty 0.4832,ns {,ns}
        row taper_ngate_error,slow power_up_off,slow
        corner ngate_delay,slow_3p00V_25C ngate_delay,fast_3p60V_m40C
        netlist 0.5992,ns,layout 0.5992,ns,schematic
        unit 274.0,ps 274.0,ns
        twice pgate_delay,slow_3p00V_25C pgate_delay,typ_3p30V_25C
    } {
        set index [string first $old $text]
        set changed [string replace $text $index [expr {$index + [string length $old] - 1}] $new]
        lappend results $name [collect_error [list taper [ebtest::write [file join $work $name.csv] $changed]]]
    }
    set lines [split $text \n]
    lappend results dropped [collect_error [list taper [ebtest::write [file join $work dropped.csv] [join [lreplace $lines 4 4] \n]]]]
    lappend results bench [collect_error [list lsup [case spec_sim_taper.csv]]]
    lappend results unmeasured [collect_error [list scaling [case spec_sim_taper.csv]]]
    join $results \n
} -result {header
header.csv does not begin with the header row,where,value,unit,netlist
number
number.csv: line 6 has no row or no number: 'pgate_delay,typ_3p30V_25C,0.48.32,ns,layout'
empty
empty.csv: line 6 has no row or no number: 'pgate_delay,typ_3p30V_25C,,ns,layout'
row
row.csv: row power_up_off is not one of bench taper
corner
corner.csv: ngate_delay is at fast_3p60V_m40C, which is no corner of the limits
netlist
netlist.csv: pgate_delay at slow_3p00V_25C is from the schematic, not the layout
unit
unit.csv: break_before_make is in 'ns', not 'ps'
twice
twice.csv: pgate_delay at typ_3p30V_25C is given twice
dropped
dropped.csv has no value of taper_ngate_error at slow_3p00V_25C
bench
spec_sim_taper.csv: row taper_pgate_error is not one of bench lsup
unmeasured
no row of the specification takes its figure from bench scaling}

test spec-script "the script writes the file, and on a failure writes nothing and exits 1" -body {
    set work [ebtest::workdir spec-script]
    set script [ebtest::path char spec_results.tcl]
    set toml [ebtest::path signoff ebtaper.limits.toml]
    set out [file join $work spec.csv]
    set first [lindex [ebtest::run tclsh $script $toml $out {*}$sims] 0]
    set written [expr {[ebtest::slurp $out] eq [ebtest::slurp [case spec_results_expected.csv]]}]
    set failed [file join $work failed.csv]
    set second [ebtest::run tclsh $script $toml $failed taper [case spec_sim_taper.csv] \
        farbit [case spec_sim_unmeasured.csv]]
    list $first $written [lindex $second 0] [regsub -all {/\S+/} [lindex $second 1] {}] [file exists $failed] \
        [ebtest::run tclsh $script $toml $out taper]
} -result {0 1 1 {spec_results: spec_sim_unmeasured.csv has no value of bank_far_bit at typ_3p30V_25C} 0 {1 {usage: tclsh char/spec_results.tcl LIMITS OUT.csv BENCH VALUES.csv [BENCH VALUES.csv...]}}}

# Comparison with a report

set results_case [case results_spec.csv]
set report_case [case results_report.json]
set values_case [case results_values.csv]

# Problems found with one of the three inputs replaced by a text
proc compare_with {which text} {
    set work [file join [ebtest::path build tests] spec-compare]
    file mkdir $work
    set files [list $::results_case $::report_case $::values_case]
    set index [lsearch {results report values} $which]
    lset files $index [ebtest::write [file join $work $which[file extension [lindex $files $index]]] $text]
    return [::specresults::compare {*}$files]
}

proc compare_error {args} {
    if {![catch {::specresults::compare {*}$args} message]} {return "no error"}
    return [regsub -all {/\S+/} $message {}]
}

# The texts with each number of a kind moved by one unit of its last
# digit, up and down; returns the changes that no problem was found for
proc unnoticed {which pattern} {
    set text [ebtest::slurp [lindex [list $::results_case $::report_case $::values_case] \
        [lsearch {results report values} $which]]]
    set missed {}
    set count 0
    foreach {all number} [regexp -all -indices -inline $pattern $text] {
        lassign $number from to
        foreach step {1 -1} {
            set printed [string range $text $from $to]
            set changed [string replace $text $from $to [ebtest::bump $printed $step]]
            if {[llength [compare_with $which $changed]] == 0} {lappend missed "$printed by $step"}
            incr count
        }
    }
    return [list $count $missed]
}

test spec-compare "the results agree with the report and its run's values" -body {
    ::specresults::compare $results_case $report_case $values_case
} -result {}

# A row's spread lets its results differ from the run by that much, at
# either corner and in either direction, and no further; other rows stay
# exact
test spec-compare-spread-allowance "results within a row's spread pass, one unit past it fail, other rows stay exact" -body {
    set text [ebtest::slurp $results_case]
    set work [file join [ebtest::path build tests] spec-compare]
    file mkdir $work
    set file [file join $work spread.csv]
    set result {}
    foreach {from to} {5.48 5.49 5.48 5.47 4.85 4.86 4.85 4.84 5.48 5.50 4.85 4.83} {
        ebtest::write $file [string map [list ",$from,%" ",$to,%"] $text]
        lappend result [expr {[llength [::specresults::compare $file $report_case $values_case {taper_pgate_error 0.01}]] > 0}]
    }
    ebtest::write $file [string map {",0.4832,ns" ",0.4833,ns"} $text]
    lappend result [expr {[llength [::specresults::compare $file $report_case $values_case {taper_pgate_error 0.01}]] > 0}]
} -result {0 0 0 0 1 1 1}

test spec-compare-results-digit "each value of the results moved by one unit of its last digit fails" -body {
    unnoticed results {,(\d[^,]*),[^,\n]+\n}
} -result {16 {}}

test spec-compare-report-digit "each worst, least, greatest and figure of the report moved by one unit fails" -body {
    unnoticed report {(?:"text": "|, [a-z ]+: |from |to |"value": )(\d[\d.]*(?:e[-+]?\d+)?)}
} -result {32 {}}

test spec-compare-values-digit "each value of the run's values moved by one unit fails" -body {
    unnoticed values {,(\d[^,]*),[^,\n]+,layout}
} -result {16 {}}

# the worst is at the typical corner for one row and at the slow one for
# the other, and at each the report names its corner
test spec-compare-swapped "the two corners' values swapped fail, whichever corner is the worst" -body {
    set text [ebtest::slurp $results_case]
    set results {}
    foreach {row first second} {taper_pgate_error 5.48 4.85 pgate_delay 0.4832 0.5992} {
        set swapped [string map [list $row,typ_3p30V_25C,$first $row,typ_3p30V_25C,$second \
            $row,slow_3p00V_25C,$second $row,slow_3p00V_25C,$first] $text]
        lappend results [compare_with results $swapped]
    }
    join $results \n
} -result {{taper_pgate_error at typ_3p30V_25C is 4.85, the run's 5.48} {taper_pgate_error at slow_3p00V_25C is 5.48, the run's 4.85} {taper_pgate_error at typ_3p30V_25C is 4.85, the report's worst 5.48} {taper_pgate_error at typ_3p30V_25C is 4.85, the report's figure 5.48}
{pgate_delay at typ_3p30V_25C is 0.5992, the run's 0.4832} {pgate_delay at slow_3p00V_25C is 0.4832, the run's 0.5992} {pgate_delay at slow_3p00V_25C is 0.4832, the report's worst 0.5992} {pgate_delay at slow_3p00V_25C is 0.4832, the report's figure 0.5992}}

# the report's summary alone, with the run's values moved alike
test spec-compare-spread "a least or greatest apart from the report's fails, in either order of the corners" -body {
    set results {}
    foreach {old new} {
        {from 4.85 to 5.48} {from 4.86 to 5.48}
        {from 4.85 to 5.48} {from 4.85 to 5.49}
        {from 0.4832 to 0.5992} {from 0.4831 to 0.5992}
        {from 0.4832 to 0.5992} {from 0.4832 to 0.5991}
    } {
        lappend results [compare_with report [string map [list $old $new] [ebtest::slurp $report_case]]]
    }
    join $results \n
} -result {{taper_pgate_error's least value is 4.85, the report's 4.86}
{taper_pgate_error's greatest value is 5.48, the report's 5.49}
{pgate_delay's least value is 0.4832, the report's 0.4831}
{pgate_delay's greatest value is 0.5992, the report's 0.5991}}

test spec-compare-rows "a row missing from the results, or one that the report lacks, fails" -body {
    set text [ebtest::slurp $results_case]
    set missing [regsub -all -line {^power_up_off,.*\n} $text {}]
    set extra "${text}lsup_delay,typ_3p30V_25C,0.8,ns\n"
    set corner [regsub -line {^pgate_delay,typ.*\n} $text {}]
    join [list [compare_with results $missing] [compare_with results $extra] [compare_with results $corner]] \n
} -result {{the run's power_up_off at typ_3p30V_25C is not in the results} {the run's power_up_off at slow_3p00V_25C is not in the results} {the report's figure spec.power_up_off is not in the results}
{lsup_delay at typ_3p30V_25C is not in the run's values} {lsup_delay: the report gives no figure ('there is no [[bench]] named lsup yet')}
{the run's pgate_delay at typ_3p30V_25C is not in the results} {pgate_delay has 1 values, the report 2}}

test spec-compare-stretch "the stretch row is read from its note, and fails without it" -body {
    set text [ebtest::slurp $report_case]
    set without [regsub {"stretch row [^"]*",} $text {}]
    set figure [regsub {"spec.break_before_make": [^\}]*\},} $text {}]
    list [compare_with report $without] [compare_with report $figure]
} -result {{{break_before_make is not in the report's spec check}} {{the report has no figure spec.break_before_make}}}

test spec-compare-unit "a unit other than the report's fails" -body {
    compare_with results [string map {0.5992,ns 0.5992,us} [ebtest::slurp $results_case]]
} -result {{pgate_delay at slow_3p00V_25C is in 'us', the run's in 'ns'} {pgate_delay at slow_3p00V_25C is in 'us', the report's in 'ns'}}

# the parser's own words on a garbled report are left out
test spec-compare-inputs "a missing or garbled input, or a report without the spec check, fails" -body {
    join [list \
        [compare_error $results_case [case results_absent.json] $values_case] \
        [compare_error $results_case [case results_no_spec.json] $values_case] \
        [regsub {: [^:]*$} [compare_error $results_case [case results_truncated.json] $values_case] {}] \
        [compare_error [case results_garbled.csv] $report_case $values_case] \
        [compare_error [case results_absent.csv] $report_case $values_case] \
        [compare_error $results_case $report_case [case spec_sim_garbled.csv]] \
        [compare_error $results_case $report_case [case results_absent_values.csv]]] \n
} -result {results_absent.json cannot be read: results_absent.json is missing or unreadable
results_no_spec.json has no spec check with items
results_truncated.json cannot be read
results_garbled.csv: line 5 is not 4 fields: 'pgate_delay,typ_3p30V_25C,0.4832ns'
results_absent.csv is missing or unreadable
spec_sim_garbled.csv: line 10 is not 5 fields: 'break_before_make,typ_3p30V_25C,231.8,ps'
results_absent_values.csv is missing or unreadable}

cleanupTests
