#!/usr/bin/env tclsh
# The specification's figures of the slice and the bank, one line per row
# and corner, from the values.csv that `signoff sim` leaves for each bench.
# Every row whose figure a given bench prints must have a value at every
# corner of the limits file, after extraction.  The comparison of the
# written file with a sign-off's report.json, which tests/results.test makes
# after the sign-off, reads it with the same reader.
#
# usage: tclsh char/spec_results.tcl LIMITS OUT.csv BENCH VALUES.csv [BENCH VALUES.csv...]

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval ::specresults {
    variable header "row,corner,value,unit"
    variable values_header "row,where,value,unit,netlist"
    variable comment "# Specification figures at each corner, written by char/spec_results.tcl through make spec from signoff sim; do not edit"
}

# Corners and specification rows of a limits file, in their order

proc ::specresults::limits {text} {
    set corners {}
    set rows {}
    set table ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$table eq "spec"} {lappend rows [dict create name "" figure "" unit ""]}
            if {$table eq "corner"} {lappend corners ""}
            continue
        }
        if {[regexp {^\[} $line]} {
            set table ""
            continue
        }
        if {![regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} continue
        if {$table eq "corner" && $key eq "name"} {
            lset corners end $value
        } elseif {$table eq "spec" && $key in {name figure unit}} {
            set row [lindex $rows end]
            dict set row $key $value
            lset rows end $row
        }
    }
    if {[llength $corners] == 0 || "" in $corners} {error "the limits give no named corner"}
    foreach row $rows {
        if {[dict get $row name] eq "" || [dict get $row figure] eq ""} {
            error "the limits hold a spec row without a name or a figure"
        }
    }
    return [dict create corners $corners rows $rows]
}

# A comma-separated table with a fixed header; each line a dict by column.
# Comment lines before the header are skipped, and signoff ends its lines
# with CR LF.

proc ::specresults::read_table {file header} {
    set text [string map {\r\n \n} [::jobs::read_file $file]]
    set lines [split [string trimright $text \n] \n]
    set number 1
    while {[llength $lines] && [string match "#*" [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr number
    }
    if {[lindex $lines 0] ne $header} {
        error "$file does not begin with the header $header"
    }
    set columns [split $header ,]
    set records {}
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$file: line $number is not [llength $columns] fields: '$line'"
        }
        set record {}
        foreach column $columns field $fields {dict set record $column $field}
        if {[dict get $record row] eq "" || ![::jobs::finite [dict get $record value]]} {
            error "$file: line $number has no row or no number: '$line'"
        }
        lappend records $record
    }
    return $records
}

# Lines of the results file from BENCH VALUES pairs

proc ::specresults::collect {limits pairs} {
    variable values_header
    variable header
    variable comment
    set corners [dict get $limits corners]
    set values {}
    set order {}
    foreach {bench file} $pairs {
        set rows {}
        foreach row [dict get $limits rows] {
            if {[string match "$bench.*" [dict get $row figure]]} {
                dict set rows [dict get $row name] $row
            }
        }
        if {[dict size $rows] == 0} {error "no row of the specification takes its figure from bench $bench"}

        foreach record [read_table $file $values_header] {
            dict with record {}
            if {![dict exists $rows $row]} {error "$file: row $row is not one of bench $bench"}
            if {$netlist ne "layout"} {error "$file: $row at $where is from the $netlist, not the layout"}
            if {$where ni $corners} {error "$file: $row is at $where, which is no corner of the limits"}
            set expected [dict get $rows $row unit]
            if {$expected ne "" && $unit ne $expected} {error "$file: $row is in '$unit', not '$expected'"}
            if {[dict exists $values $row $where]} {error "$file: $row at $where is given twice"}
            dict set values $row $where [list $value $unit]
        }
        foreach row [dict keys $rows] {
            foreach corner $corners {
                if {![dict exists $values $row $corner]} {error "$file has no value of $row at $corner"}
            }
            lappend order $row
        }
    }

    set lines [list $comment $header]
    foreach row $order {
        foreach corner $corners {
            lassign [dict get $values $row $corner] value unit
            lappend lines [join [list $row $corner $value $unit] ,]
        }
    }
    return $lines
}

# Comparison with a sign-off's report

# Half a unit of the last digit of a printed number
proc ::specresults::half_unit {printed} {
    if {![regexp {^[-+]?\d+(?:\.(\d*))?(?:[eE]([-+]?\d+))?$} $printed -> fraction exponent]} {
        error "'$printed' is not a printed number"
    }
    if {$exponent eq ""} {set exponent 0}
    return [expr {0.5 * 10.0 ** ($exponent - [string length $fraction])}]
}

# A value agrees with a figure printed to fewer digits when it rounds to it;
# the slack takes in the binary error of a tie
proc ::specresults::agrees {value printed {spread 0}} {
    return [expr {abs($value - $printed) <= ([half_unit $printed] + $spread) * (1 + 1e-9)}]
}

# Whether two values of a row lie within its spread, the most by which
# that row's figure differs between runs of the same build; a row without
# one must be equal
proc ::specresults::within {a b spread} {
    return [expr {abs($a - $b) <= $spread * (1 + 1e-9)}]
}

# A row's spread, in its unit (spreads: row to spread)
proc ::specresults::spread_of {spreads row} {
    return [expr {[dict exists $spreads $row] ? [dict get $spreads $row] : 0}]
}

# The summary of a row in the spec check: its item, or for a stretch row
# the note that the check writes instead
proc ::specresults::summary {check row} {
    foreach item [dict get $check items] {
        if {[dict get $item name] eq $row} {return [dict get $item text]}
    }
    set prefix "stretch row $row, "
    if {[dict exists $check notes]} {
        foreach note [dict get $check notes] {
            if {[string first $prefix $note] == 0 && [set at [string first ": " $note]] > 0} {
                return [string range $note $at+2 end]
            }
        }
    }
    return ""
}

# Problems found between the results file, the report and the run's own
# values.csv, one line each; a missing or unreadable input is an error.
# spreads allows a row's results to differ from the run by its spread.
proc ::specresults::compare {results_file report_file values_file {spreads {}}} {
    package require json
    variable header
    variable values_header

    set results [read_table $results_file $header]
    if {[catch {::json::json2dict [::jobs::read_file $report_file]} report]} {
        error "$report_file cannot be read: $report"
    }
    if {[catch {dict get $report checks spec} check] || ![dict exists $check items]} {
        error "$report_file has no spec check with items"
    }
    set figures [expr {[dict exists $check figures] ? [dict get $check figures] : {}}]
    set run {}
    foreach record [read_table $values_file $values_header] {
        dict set run [dict get $record row] [dict get $record where] \
            [list [dict get $record value] [dict get $record unit]]
    }

    # the results by row, corners in the file's order
    set rows {}
    set units {}
    set problems {}
    foreach record $results {
        dict with record {}
        if {[dict exists $rows $row $corner]} {
            lappend problems "$row at $corner is given twice"
            continue
        }
        dict set rows $row $corner $value
        dict set units $row $corner $unit
        if {![dict exists $run $row $corner]} {
            lappend problems "$row at $corner is not in the run's values"
            continue
        }
        lassign [dict get $run $row $corner] run_value run_unit
        if {![within $run_value $value [spread_of $spreads $row]]} {
            lappend problems "$row at $corner is $value, the run's $run_value"
        }
        if {$run_unit ne $unit} {
            lappend problems "$row at $corner is in '$unit', the run's in '$run_unit'"
        }
    }
    dict for {row where} $run {
        foreach corner [dict keys $where] {
            if {![dict exists $rows $row $corner]} {lappend problems "the run's $row at $corner is not in the results"}
        }
    }
    foreach name [dict keys $figures] {
        if {![dict exists $rows [regsub {^spec\.} $name {}]]} {lappend problems "the report's figure $name is not in the results"}
    }

    dict for {row values} $rows {
        set text [summary $check $row]
        set pattern {^(\S+)(?: (\S+))? \([^)]*\) at (\S+)(?:; (\d+) values from (\S+) to (\S+)(?:, \d+ outside)?)?$}
        if {$text eq ""} {
            lappend problems "$row is not in the report's spec check"
            continue
        }
        if {![regexp $pattern $text -> worst unit corner count least greatest]} {
            lappend problems "$row: the report gives no figure ('$text')"
            continue
        }

        # the row's worst corner, as the report names it
        set spread [spread_of $spreads $row]
        dict for {where given} [dict get $units $row] {
            if {$given ne $unit} {lappend problems "$row at $where is in '$given', the report's in '$unit'"}
        }
        if {![dict exists $values $corner]} {
            lappend problems "$row has no value at $corner, the report's worst corner"
        } else {
            set value [dict get $values $corner]
            if {![agrees $value $worst $spread]} {
                lappend problems "$row at $corner is $value, the report's worst $worst"
            }
            if {![dict exists $figures spec.$row value]} {
                lappend problems "the report has no figure spec.$row"
            } elseif {![within [dict get $figures spec.$row value] $value $spread]} {
                lappend problems "$row at $corner is $value, the report's figure [dict get $figures spec.$row value]"
            }
        }

        # the spread over corners, printed to five digits
        set numbers [lsort -real [dict values $values]]
        if {$count eq ""} {set count 1}
        if {$count != [llength $numbers]} {
            lappend problems "$row has [llength $numbers] values, the report $count"
        } elseif {$count > 1} {
            if {![agrees [lindex $numbers 0] $least $spread]} {
                lappend problems "$row's least value is [lindex $numbers 0], the report's $least"
            }
            if {![agrees [lindex $numbers end] $greatest $spread]} {
                lappend problems "$row's greatest value is [lindex $numbers end], the report's $greatest"
            }
        }
    }
    return $problems
}

if {[info exists argv0] && [file tail $argv0] eq "spec_results.tcl"} {
    if {[llength $argv] < 4 || [llength $argv] % 2} {
        puts stderr "usage: tclsh char/spec_results.tcl LIMITS OUT.csv BENCH VALUES.csv \[BENCH VALUES.csv...\]"
        exit 2
    }
    set pairs [lassign $argv limits_file out]
    if {[catch {
        set lines [::specresults::collect [::specresults::limits [::jobs::read_file $limits_file]] $pairs]
        file mkdir [file dirname $out]
        set fd [open $out w]
        puts $fd [join $lines \n]
        close $fd
    } message]} {
        puts stderr "spec_results: $message"
        exit 1
    }
}
