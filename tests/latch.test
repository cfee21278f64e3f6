package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char liberty.tcl]
source [ebtest::path char verilog.tcl]
source [ebtest::path char checks setup_latch.tcl]

set cell ebtaper_dlhrq_1
set leak_log [ebtest::slurp [ebtest::path tests cases latch_leak.out]]
set setup_log [ebtest::slurp [ebtest::path tests cases latch_setup_rise.out]]
set reset_log [ebtest::slurp [ebtest::path tests cases latch_arc_reset_b.out]]

# states and their when strings
test latch-states "ten leakage states; Q is named only where the latch holds" -body {
    lmap state [::latch::leak_states] {::latch::when $state}
} -result {!D&!GATE&!RESET_B !D&GATE&!RESET_B !D&GATE&RESET_B D&!GATE&!RESET_B D&GATE&!RESET_B D&GATE&RESET_B !D&!GATE&RESET_B&!Q !D&!GATE&RESET_B&Q D&!GATE&RESET_B&!Q D&!GATE&RESET_B&Q}

# leakage
test latch-leak "every state's leakage in W" -body {
    set leak [::latch::parse_leak $leak_log $cell 3.3]
    list [dict size $leak] [dict get $leak 8]
} -result {10 3.03818E-12}

test latch-leak-wrong-level "a held state whose Q came up at the other level fails" -body {
    ::latch::parse_leak [regsub -line {^leak 8 (\S+) 3.3$} $leak_log {leak 8 \1 1e-9}] $cell 3.3
} -returnCodes error -result "liberty: ebtaper_dlhrq_1: leakage state 8 has Q at 1e-9 V"

test latch-leak-missing "a missing state fails" -body {
    ::latch::parse_leak [regsub -line {^leak 3 .*$} $leak_log {}] $cell 3.3
} -returnCodes error -result "liberty: ebtaper_dlhrq_1: no leakage of state 3"

test latch-leak-garbled "a leakage that is not a number fails" -body {
    ::latch::parse_leak [regsub -line {^leak 5 \S+} $leak_log {leak 5 failed}] $cell 3.3
} -returnCodes error -match glob -result "liberty: ebtaper_dlhrq_1: unparsed line 'leak 5 failed *'"

# constraints
test latch-constraint "the least passing separation of every point" -body {
    set values [::latch::parse_constraint $setup_log $cell setup_rise]
    list [dict size $values] [dict get $values {0 0}] [dict get $values {2 1}]
} -result {9 3.98438E-11 9.07187E-11}

test latch-constraint-order "rows are the constrained slew, columns the related slew" -body {
    set values [::latch::parse_constraint $setup_log $cell setup_rise]
    set rows {}
    foreach point [::latch::constraint_points ebtaper_dlhrq_1 setup_rise] {
        lassign $point i j
        dict lappend rows $i [dict get $values [list $i $j]]
    }
    # the value at constrained 1, related 0 and at constrained 0, related 1
    list [lindex [dict get $rows 1] 0] [lindex [dict get $rows 0] 1]
} -result {8.54818E-11 -3.86312E-11}

test latch-bracket-narrow "a point that passes at the narrow end of its range fails" -body {
    ::latch::parse_constraint [regsub -line {^bracket setup_rise 1 1 1 0$} $setup_log \
        {bracket setup_rise 1 1 1 1}] $cell setup_rise
} -returnCodes error -match glob -result "liberty: ebtaper_dlhrq_1: setup_rise at 1 1 does not pass *(1, 1)"

test latch-bracket-wide "a point that fails at the wide end of its range fails" -body {
    ::latch::parse_constraint [regsub -line {^bracket setup_rise 2 2 1 0$} $setup_log \
        {bracket setup_rise 2 2 0 0}] $cell setup_rise
} -returnCodes error -match glob -result "liberty: ebtaper_dlhrq_1: setup_rise at 2 2 does not pass *(0, 0)"

test latch-constraint-missing "a point without its result fails" -body {
    ::latch::parse_constraint [regsub -line {^constraint setup_rise 2 2 .*$} $setup_log {}] \
        $cell setup_rise
} -returnCodes error -result "liberty: ebtaper_dlhrq_1: no setup_rise at 2 2"

test latch-constraint-unset "an unset result fails" -body {
    ::latch::parse_constraint [regsub -line {^constraint setup_rise 0 1 .*$} $setup_log \
        {constraint setup_rise 0 1 }] $cell setup_rise
} -returnCodes error -match glob -result "liberty: ebtaper_dlhrq_1: unparsed line *"

test latch-constraint-reversed "a passing end below the failing end fails" -body {
    ::latch::parse_constraint [regsub -line {^constraint setup_rise 0 0 .*$} $setup_log \
        {constraint setup_rise 0 0 1E-11 2E-11}] $cell setup_rise
} -returnCodes error -match glob -result "liberty: ebtaper_dlhrq_1: unparsed line *"

# delay arcs
test latch-arc "the RESET_B arc clears and releases Q" -body {
    set points [::latch::parse_arc $reset_log $cell RESET_B]
    lassign [dict get $points {0 0}] rise fall rise_slew fall_slew
    list [dict size $points] $rise $fall
} -result {49 1.74945E-10 1.90617E-10}

test latch-arc-missing "a missing point fails" -body {
    ::latch::parse_arc [regsub -line {^point RESET_B 6 6 .*$} $reset_log {}] $cell RESET_B
} -returnCodes error -result "liberty: ebtaper_dlhrq_1: no point RESET_B 6 6"

test latch-arc-other-pin "a point of another arc fails" -body {
    ::latch::parse_arc $reset_log $cell D
} -returnCodes error -match glob -result "liberty: ebtaper_dlhrq_1: unparsed line 'point RESET_B *"

# pulses: the triangle below a full ramp crosses 50% at both edges' times
proc pwl_points {line} {
    regexp {pwl\((.*)\)} $line -> body
    regexp -all -inline {\{[^\}]*\}|\S+} $body
}
proc pwl_at {points values} {
    set pairs {}
    foreach {time level} $points {
        set pair {}
        foreach text [list $time $level] {
            set text [string map {1f 1e-15} [string trim $text "{}"]]
            regsub -all {\m(tg|sep|rr)\M} $text {[dict get $values \1]} text
            lappend pair [expr [subst $text]]
        }
        lappend pairs {*}$pair
    }
    return $pairs
}

# Times at which a piecewise-linear wave crosses a level
proc crossings {pairs level} {
    set times {}
    set count [expr {[llength $pairs] / 2}]
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lrange $pairs [expr {2 * $k}] [expr {2 * $k + 3}]] t0 v0 t1 v1
        if {($v0 - $level) * ($v1 - $level) < 0} {
            lappend times [format %.4g [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]]
        }
    }
    return $times
}

test latch-pulse-shape "a pulse crosses 50% at tg - sep and tg, wide or narrow" -body {
    set line [lsearch -inline [::latch::constraint_sources ebtaper_dlhrq_1 pulse_gate {suffix "" held {} out q invert 0} 3.3] vgate*]
    set points [pwl_points $line]
    lmap sep {2e-9 0.5e-9 0.1e-9} {
        crossings [pwl_at $points [dict create tg 5e-9 rr 1e-9 sep $sep]] 1.65
    }
} -result {{3e-09 5e-09} {4.5e-09 5e-09} {4.9e-09 5e-09}}

# Verilog of the latch
set lib [ebtest::slurp [ebtest::path lib ebtaper_typ_3p30V_25C.lib]]

test latch-verilog "a clear-dominant latch with every timing check" -body {
    set text [::verilog::module $cell [dict get [::verilog::cells $lib] $cell] x.lib]
    list [regexp -line {^    if \(!RESET_B\)$} $text] \
        [regexp -all -line {^    \$setuphold \(negedge GATE, (pos|neg)edge D, -?[0-9.]+, -?[0-9.]+\);$} $text] \
        [regexp -line {^    \$recrem \(posedge RESET_B, negedge GATE, -?[0-9.]+, -?[0-9.]+\);$} $text] \
        [regexp -all -line {^    \$width \((posedge GATE|negedge RESET_B), [0-9.]+\);$} $text]
} -result {1 2 1 2}

test latch-verilog-entry "the setup check is the table's entry 1, 1" -body {
    set checks [dict get [::verilog::cells $lib] $cell checks]
    set values [::latch::parse_constraint $setup_log $cell setup_rise]
    expr {abs([dict get $checks D setup_falling rise] - [dict get $values {1 1}] * 1e9) < 1e-6}
} -result 1

test latch-verilog-no-check "a latch without its recovery table fails" -body {
    set cut [string map {"timing_type : recovery_falling" "timing_type : removal_falling"} $lib]
    ::verilog::module $cell [dict get [::verilog::cells $cut] $cell] x.lib
} -returnCodes error -result "verilog: ebtaper_dlhrq_1: no rise recovery_falling on RESET_B"

# second simulation of a setup time
test setup-judge "stored before and not after passes" -body {
    ::setupcheck::judge {early_level 3.3 late_level 0.0 gate_level 0.0} 3.3
} -result {}

test setup-judge-limits "levels just past 10% of the rail fail" -body {
    list [llength [::setupcheck::judge {early_level 2.96 late_level 0.0 gate_level 0.0} 3.3]] \
        [llength [::setupcheck::judge {early_level 2.98 late_level 0.34 gate_level 0.0} 3.3]] \
        [llength [::setupcheck::judge {early_level 2.98 late_level 0.32 gate_level 0.32} 3.3]]
} -result {1 1 0}

test setup-measures-missing "a missing measure fails" -body {
    ::setupcheck::measures "early_level = 3.3\ngate_level = 0"
} -returnCodes error -result "setupcheck: the deck printed no late_level"

test setup-liberty "the setup of the typical Liberty's first entry" -body {
    lassign [::setupcheck::liberty_setup [ebtest::path lib ebtaper_typ_3p30V_25C.lib]] setup d g
    list [expr {$setup > 0}] $d $g
} -result {1 0.06 0.06}

set typical [::setupcheck::liberty_setup [ebtest::path lib ebtaper_typ_3p30V_25C.lib]]
test setup-second "the setup time holds in a second simulation" -body {
    lassign $typical setup d g
    ::setupcheck::judge [::setupcheck::simulate $setup $d $g [ebtest::workdir setup-second]] 3.3
} -result {}

test setup-wrong "twice, half, and the setup taken from a 1 ns GATE pulse's rise fail" -body {
    lassign $typical setup d g
    lmap wrong [list [expr {2 * $setup}] [expr {$setup / 2}] [expr {$setup + 1.0}]] {
        llength [::setupcheck::judge [::setupcheck::simulate $wrong $d $g \
            [ebtest::workdir setup-wrong]] 3.3]
    }
} -result {1 1 1}

cleanupTests
