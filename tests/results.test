package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char spec_results.tcl]

# Runs after the sign-off, whose report it reads (make results)

set committed [ebtest::path char results spec.csv]
set report [ebtest::path build signoff ebtaper report.json]
set run_values [ebtest::path build signoff ebtaper spec values.csv]

# The far-bit bench extracts its own tile in every run, and the extraction
# spreads a few coupling capacitors over the nodes differently each time,
# which moved bank_far_bit by up to 0.006 points between runs of one build;
# the committed figure, from another run, may differ by one unit
set spreads {bank_far_bit 0.01}

test results-spec "the committed specification figures are the sign-off's, the far-bit figure within its spread" -body {
    ::specresults::compare $committed $report $run_values $spreads
} -result {}

# The run's own values written as a results file agree with the report,
# so that every problem found after a move is the move's
test results-spec-digit "each of the run's figures moved by one unit of its last digit fails against the report" -body {
    set work [ebtest::workdir results-spec-digit]
    set lines [list $::specresults::header]
    foreach record [::specresults::read_table $run_values $::specresults::values_header] {
        lappend lines [join [lmap column {row where value unit} {dict get $record $column}] ,]
    }
    set text [join $lines \n]\n
    set file [file join $work spec.csv]
    set results [list [::specresults::compare [ebtest::write $file $text] $report $run_values]]

    set missed {}
    foreach {all number} [regexp -all -indices -inline {,(-?\d[^,]*),[^,\n]+\n} $text] {
        lassign $number from to
        set printed [string range $text $from $to]
        foreach step {1 -1} {
            ebtest::write $file [string replace $text $from $to [ebtest::bump $printed $step]]
            if {[llength [::specresults::compare $file $report $run_values]] == 0} {
                lappend missed "$printed by $step"
            }
        }
    }
    lappend results [expr {[llength $lines] > 1}] $missed
} -result {{} 1 {}}

cleanupTests
