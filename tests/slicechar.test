package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char liberty.tcl]
source [ebtest::path char verilog.tcl]
source [ebtest::path char libcheck.tcl]
source [ebtest::path char checks pulse_slice.tcl]

set cell ebtaper_slice
::slice::profile
proc case_log {name} {ebtest::slurp [ebtest::path tests cases $name.out]}
set leak_log [case_log slice_leak]
set oe_log [case_log slice_arc_oe]
set d_log [case_log slice_arc_d]
set hidden_log [case_log slice_hidden]

# the slice's logic and its states
test slicechar-enable "RESET_B low clears, GATE high follows OE, GATE low holds" -body {
    lmap state {{OE 1 GATE 1 RESET_B 0 EN 1} {OE 1 GATE 1 RESET_B 1 EN 0} {OE 0 GATE 0 RESET_B 1 EN 1}
                {OE 1 GATE 0 RESET_B 1 EN 0}} {::slice::enable $state}
} -result {0 1 1 0}

test slicechar-levels "PGATE = !(D & EN), NGATE = !D & EN" -body {
    lmap state {{D 0 EN 0} {D 1 EN 0} {D 0 EN 1} {D 1 EN 1}} {dict values [::slice::levels $state]}
} -result {{1 0} {1 0} {1 1} {0 0}}

test slicechar-states "twenty states; the outputs are named only where the latch holds" -body {
    set states [::slice::leak_states]
    list [llength $states] [::slice::when [lindex $states 0]] [::slice::when [lindex $states 11]] \
        [::slice::when [lindex $states 12]] [::slice::when [lindex $states 19]]
} -result {20 !D&!OE&GATE&!RESET_B D&OE&GATE&RESET_B !D&!OE&!GATE&RESET_B&PGATE&!NGATE D&OE&!GATE&RESET_B&!PGATE&!NGATE}

# leakage
test slicechar-leak "every state's leakage in W" -body {
    set leak [::slice::parse_leak $leak_log 3.3]
    list [dict size $leak] [dict get $leak 12]
} -result {20 2.63832E-11}

# Magic's joins in the leakage deck's netlist: under 10 mohm they go and
# their nodes become one, at 10 mohm a resistor stays
set joined_text [join {
    ".subckt ebtaper_slice D VDD VSS"
    "R1 VDD__a VDD__b 0.002"
    "R2 VDD__c VDD__b 0.0099"
    "R3 VDD__c VDD__d 0.01"
    "R4 VDD__d VDD 0.5"
    "X1 y D VDD__c VDD__a sg13_hv_pmos w=1u l=0.4u"
    ".ends"
} \n]

test slicechar-merge-joins "joins under 10 mohm go and their nodes become one; 10 mohm stays" -body {
    lrange [split [::slice::merge_joins $joined_text {D VDD VSS}] \n] 1 end-1
} -result {{R3 VDD__c VDD__d 0.01} {R4 VDD__d VDD 0.5} {X1 y D VDD__c VDD__c sg13_hv_pmos w=1u l=0.4u}}

test slicechar-merge-joins-port "a port joined to a node keeps its name, on either end of the join, and a resistor within one node goes" -body {
    lmap line [list "R9 VDD VDD__d 0.001" "R9 VDD__d VDD 0.001"] {
        lrange [split [::slice::merge_joins [string map [list ".ends" "$line\n.ends"] $joined_text] {D VDD VSS}] \n] 1 end-1
    }
} -result {{{R3 VDD__c VDD 0.01} {X1 y D VDD__c VDD__c sg13_hv_pmos w=1u l=0.4u}} {{R3 VDD__c VDD 0.01} {X1 y D VDD__c VDD__c sg13_hv_pmos w=1u l=0.4u}}}

test slicechar-merge-joins-bad "two ports joined, or a garbled resistor, fails" -body {
    list [catch {::slice::merge_joins "R1 VDD VSS 0.001\n" {VDD VSS}} message] $message \
        [catch {::slice::merge_joins "R1 a b 2m\n" {VDD VSS}} message] $message
} -result {1 {liberty: 'R1 VDD VSS 0.001' joins two ports} 1 {liberty: garbled resistor 'R1 a b 2m'}}

test slicechar-leak-store-limit "the holding source's current just past its limit fails, just below it passes" -body {
    set below [regsub -line {^(leak 13 \S+ \S+ \S+) \S+$} $leak_log {\1 -0.99e-10}]
    set past [regsub -line {^(leak 13 \S+ \S+ \S+) \S+$} $leak_log {\1 1.01e-10}]
    list [dict size [::slice::parse_leak $below 3.3]] [catch {::slice::parse_leak $past 3.3} message] $message
} -result {20 1 {liberty: ebtaper_slice: leakage state 13 needs 1.01e-10 A to hold the storage node}}

test slicechar-leak-level "a state whose NGATE came up at the other level fails" -body {
    ::slice::parse_leak [regsub -line {^(leak 14 \S+ \S+) \S+} $leak_log {\1 2e-9}] 3.3
} -returnCodes error -result "liberty: ebtaper_slice: leakage state 14 has NGATE at 2e-9 V"

test slicechar-leak-missing "a missing state fails" -body {
    ::slice::parse_leak [regsub -line {^leak 20 .*$} $leak_log {}] 3.3
} -returnCodes error -result "liberty: ebtaper_slice: no leakage of state 20"

test slicechar-leak-transient-op "an operating point that fell back to a transient fails" -body {
    ::slice::parse_leak "Note: Transient op started\n$leak_log" 3.3
} -returnCodes error -result "liberty: ebtaper_slice: an operating point did not converge ('Note: Transient op started')"

# arcs: hand arithmetic at 0.06 ns and the lightest loads, 0.14 pF on PGATE
# and 0.05 pF on NGATE.  OE rising pulls PGATE down and draws 3.4984e-13 C,
# 1.15447 pJ; OE falling draws 8.16038e-13 C, 2.69293 pJ, less 0.14 pF x
# 3.3^2 = 1.5246 pJ on the rising PGATE, 1.16833 pJ.  NGATE rises on the
# second OE rise, 4.12876e-13 C, 1.36249 pJ less 0.05 pF x 3.3^2 =
# 0.5445 pJ, 0.81799 pJ, and falls on its fall, 2.47307e-13 C, 0.81611 pJ.
# Leakage over the 3.1 ns windows is below 1e-19 J.
set flat_leak [dict create {*}[concat {*}[lmap state [::slice::leak_states] {list [::slice::when $state] 20.0}]]]

test slicechar-arc-energy "the OE arc's energies by hand, each edge on its output" -body {
    set leak [dict create {*}[concat {*}[lmap state [::slice::leak_states] {list [::slice::when $state] 20.0}]]]
    set tables [::slice::arc_tables arc_OE $oe_log 3.3 $leak]
    lmap {output name} {PGATE fall_power PGATE rise_power NGATE rise_power NGATE fall_power} {
        format %.5f [lindex [dict get $tables $output $name] 0 0]
    }
} -result {1.15447 1.16833 0.81799 0.81611}

# A D edge moves both outputs, and each output carries half of its energy:
# D rising draws 3.89241e-13 C, 1.28450 pJ, 0.64225 pJ each; D falling
# draws 1.07662e-12 C, 3.55285 pJ, less (0.14 + 0.05) pF x 3.3^2 =
# 2.0691 pJ, 0.74187 pJ each.
test slicechar-arc-share "a D edge's energy shared by both outputs, by hand" -body {
    set tables [::slice::arc_tables arc_D $d_log 3.3 $flat_leak]
    lmap {output name} {PGATE fall_power NGATE fall_power PGATE rise_power NGATE rise_power} {
        format %.5f [lindex [dict get $tables $output $name] 0 0]
    }
} -result {0.64225 0.64225 0.74187 0.74187}

test slicechar-arc-delays "delays and slews go to their output, edge and point" -body {
    set tables [::slice::arc_tables arc_OE $oe_log 3.3 $flat_leak]
    list [format %.6g [lindex [dict get $tables PGATE cell_fall] 0 0]] [lindex [dict get $tables PGATE cell_rise] 0 0] \
        [lindex [dict get $tables NGATE cell_rise] 0 0] [lindex [dict get $tables NGATE fall_transition] 2 2] \
        [llength [dict get $tables PGATE cell_rise]] [llength [lindex [dict get $tables PGATE cell_rise] 0]]
} -result {0.63057 0.670787 0.641161 0.247496 3 3}

test slicechar-arc-missing "a missing measure fails" -body {
    ::slice::arc_tables arc_OE [regsub -line {^m arc_OE_2_1 e_4 .*$} $oe_log {}] 3.3 $flat_leak
} -returnCodes error -result "liberty: ebtaper_slice: no e_4 at arc_OE_2_1"

test slicechar-arc-garbled "a measure that failed fails" -body {
    ::slice::arc_tables arc_OE [regsub -line {^(m arc_OE_1_1 d_ngate_fall) \S+$} $oe_log {\1 failed}] 3.3 $flat_leak
} -returnCodes error -result "liberty: ebtaper_slice: unparsed line 'm arc_OE_1_1 d_ngate_fall failed'"

# hidden power by hand at 0.35 ns: GATE rising draws 3.34998e-14 C, 0.11055
# pJ, and falling 4.78775e-14 C, 0.15800 pJ; the pin takes 1.96177e-14 C
# and returns 1.96551e-14 C, 5.945 and 5.956 fF
test slicechar-hidden "GATE's hidden energies and capacitance by hand" -body {
    set hidden $::slice::hidden
    set figures [::events::hidden_figures $hidden_log $cell hidden [dict get $hidden steps] \
        [dict get $hidden measured] $::latch::constraint_slews 3e-9 3.3 \
        [lrepeat [llength [dict get $hidden steps]] 0.0]]
    set gate [dict get $figures GATE]
    list [format %.5f [lindex [dict get $gate rise_power] 1]] [format %.5f [lindex [dict get $gate fall_power] 1]] \
        [format %.3f [expr {[lindex [dict get $gate rise_capacitance] 1] * 1e3}]] \
        [format %.3f [expr {[lindex [dict get $gate fall_capacitance] 1] * 1e3}]] [lsort [dict keys $figures]]
} -result {0.11055 0.15800 5.945 5.956 {D GATE OE RESET_B}}

test slicechar-hidden-missing "a missing hidden measure fails" -body {
    set hidden $::slice::hidden
    ::events::hidden_figures [regsub -line {^m hidden_2 h_oe_fall_supply .*$} $hidden_log {}] $cell hidden \
        [dict get $hidden steps] [dict get $hidden measured] $::latch::constraint_slews 3e-9 3.3 \
        [lrepeat [llength [dict get $hidden steps]] 0.0]
} -returnCodes error -result "liberty: ebtaper_slice: no h_oe_fall_supply at hidden_2"

# constraints: the largest over the sides, in either order
test slicechar-sides "each point takes the larger of two sides, whichever comes first" -body {
    set a {{0 0} 2.0 {0 1} 5.0}
    set b {{0 0} 3.0 {0 1} 4.0}
    list [::latch::largest $a $b] [::latch::largest $b $a] [::latch::largest {} $a]
} -result {{{0 0} 3.0 {0 1} 5.0} {{0 0} 3.0 {0 1} 5.0} {{0 0} 2.0 {0 1} 5.0}}

test slicechar-pulse-sides "the GATE pulse of both sides' logs" -body {
    set pgate [::latch::parse_constraint [case_log slice_pulse_gate] $cell pulse_gate]
    set ngate [::latch::parse_constraint [case_log slice_pulse_gate_ngate] $cell pulse_gate]
    dict get [::latch::largest $pgate $ngate] {0 0}
} -result 2.21374E-10

# sequences
test slicechar-events-times "each step takes its ramp and the settling time" -body {
    lassign [::events::times {{A 1 slew} {B 0 fast} {A 0 slew}} 1e-9 2e-9 0.2e-9] starts end
    list [lmap t $starts {format %.4g $t}] [format %.4g $end] [lmap t [::events::window $starts $end 2] {format %.4g $t}]
} -result {{2e-10 3.2e-09 5.22e-09} 8.22e-09 {3.2e-09 5.22e-09}}

test slicechar-events-no-start "a step on a pin with no start fails" -body {
    ::events::sources {A 0} {{A 1 slew} {B 1 fast}} 3.3
} -returnCodes error -result "events: step 2 moves B, which has no start"

# the slice's Liberty through our own checks
set slice_lib [ebtest::path build lib ebtaper_slice_typ_3p30V_25C.lib]
proc slice_findings {text} {
    set file [file join [ebtest::workdir slicechar-lib] slice.lib]
    set fd [open $file w]
    puts $fd $text
    close $fd
    lmap finding [::libcheck::sanity [list $file]] {lindex [split $finding :] end}
}

test slicechar-libcheck "the slice's Liberty has every state, arc and hidden power" -body {
    slice_findings [ebtest::slurp $slice_lib]
} -result {}

test slicechar-libcheck-held "a held state with one stored level left out fails" -body {
    set text [ebtest::slurp $slice_lib]
    set text [regsub {leakage_power \(\) \{\s*value : [^;]*;\s*when : "D&!OE&!GATE&RESET_B&!PGATE&!NGATE";\s*\}} $text {}]
    slice_findings $text
} -result {{ cell ebtaper_slice has leakage_power for D&!OE&!GATE&RESET_B at only 10}}

test slicechar-libcheck-hidden "an input without its hidden power fails" -body {
    set text [ebtest::slurp $slice_lib]
    set at [string first {when : "!GATE|!RESET_B";} $text]
    set open [string last "internal_power ()" $text $at]
    set close [string first "\n      \}" $text [string first "fall_power" $text $at]]
    slice_findings [string replace $text $open [expr {$close + 7}] ""]
} -result {{ cell ebtaper_slice input OE has no internal_power}}

# the slice's Verilog model
set slice_text [ebtest::slurp $slice_lib]

test slicechar-verilog-entry "the specify entry: the slew nearest 0.15 ns, the third load of seven or the middle of three" -body {
    list [::verilog::entry {0.02 0.06 0.15 0.35 0.75 1.5 3.5} {0.14 0.42 0.84}] \
        [::verilog::entry {0.06 0.35 1.5} {0.14 0.42 0.84}] \
        [::verilog::entry {0.35 0.06 1.5} {0.001 0.004 0.012 0.03 0.07 0.15 0.3}] \
        [catch {::verilog::entry {0.06} {0.1 0.2 0.3 0.4 0.5}}]
} -result {{2 1} {0 1} {1 2} 1}

test slicechar-verilog "a path from every input to both outputs and every timing check" -body {
    set text [::verilog::module $cell [dict get [::verilog::cells $slice_text] $cell] x.lib]
    list [regexp -all -line {^    \((D|OE|RESET_B) => (P|N)GATE\) = \([0-9.]+, [0-9.]+\);$} $text] \
        [regexp -all -line {^    \(posedge GATE => \((P|N)GATE : OE\)\) = \([0-9.]+, [0-9.]+\);$} $text] \
        [regexp -all -line {^    \$setuphold \(negedge GATE, (pos|neg)edge OE, -?[0-9.]+, -?[0-9.]+\);$} $text] \
        [regexp -all -line {^    \$recrem \(posedge RESET_B, negedge GATE, -?[0-9.]+, -?[0-9.]+\);$} $text] \
        [regexp -all -line {^    \$width \((posedge GATE|negedge RESET_B), [0-9.]+\);$} $text]
} -result {6 2 2 1 2}

test slicechar-verilog-value "D to PGATE rising is the table's entry at 0.15 ns and the stated load" -body {
    set info [dict get [::verilog::cells $slice_text] $cell]
    set library [::libreader::parse $slice_text]
    set pin [lindex [::libreader::pin_groups [lindex [::libreader::cells $library] 0] PGATE] 0]
    set table [lindex [::libreader::groups [lindex [::libreader::related $pin timing D] 0] cell_rise] 0]
    set data [::libreader::table $library $table]
    list [expr {[lindex [dict get $info delays PGATE D] 0] == [lindex [dict get $data rows] 2 1]}] \
        [dict get $info entries PGATE D]
} -result {1 {0.15 0.42}}

test slicechar-verilog-no-delay "an arc without its fall table fails" -body {
    set at [string first {related_pin : "RESET_B";} $slice_text [string first {pin (NGATE)} $slice_text]]
    set cut [string replace $slice_text [string first cell_fall $slice_text $at] \
        [expr {[string first cell_fall $slice_text $at] + 8}] cell_gone]
    ::verilog::module $cell [dict get [::verilog::cells $cut] $cell] x.lib
} -returnCodes error -result "verilog: ebtaper_slice: no rise and fall delay from RESET_B to NGATE"

# the stand-in for the sign-off's pulse-width item: the tabled GATE pulse
# stores OE in time, 70% of it does not
lassign [::pulsecheck::liberty_pulse $slice_lib] pulse_width pulse_slew
set pulse_loads [::pulsecheck::liberty_loads $slice_lib]

test pulse-second "the tabled GATE pulse works and 70% of it does not, in a plain deck" -body {
    ::pulsecheck::judge [::pulsecheck::simulate $pulse_width $pulse_slew $pulse_loads \
        [ebtest::workdir pulse-second]] $pulse_width 3.3
} -result {}

test pulse-wrong "half and twice the tabled width fail" -body {
    lmap factor {0.5 2.0} {
        set width [expr {$pulse_width * $factor}]
        ::pulsecheck::judge [::pulsecheck::simulate $width $pulse_slew $pulse_loads \
            [ebtest::workdir pulse-wrong]] $width 3.3
    }
} -result {{{the pulse of the tabled width did not store OE}} {{the pulse of 70% of the tabled width stored OE}}}

test pulse-judge-limits "levels just past 10% of the rail and a delay just past 5% fail" -body {
    set good {wide_cross 1.8e-9 min_cross 3.578e-9 min_level 0.0 short_level 3.3 gate_level 0.0}
    list [llength [::pulsecheck::judge $good 0.2 3.3]] \
        [llength [::pulsecheck::judge [dict replace $good min_level 0.34] 0.2 3.3]] \
        [llength [::pulsecheck::judge [dict replace $good short_level 2.96] 0.2 3.3]] \
        [llength [::pulsecheck::judge [dict replace $good min_cross 3.642e-9] 0.2 3.3]]
} -result {0 1 1 1}

test pulse-measures-missing "a missing measure fails, a PGATE that never fell is left out" -body {
    list [catch {::pulsecheck::measures "wide_cross = 1e-9\nmin_cross = 3e-9\nshort_level = 3.3\ngate_level = 0"} message] \
        $message [::pulsecheck::measures "wide_cross = 1e-9\n .meas tran min_cross when v(pgate_min)= 1.65 fall=1 failed!\nmin_level = 3.3\nshort_level = 3.3\ngate_level = 0"]
} -result {1 {pulsecheck: no measure min_level} {wide_cross 1e-9 min_level 3.3 short_level 3.3 gate_level 0}}

cleanupTests
