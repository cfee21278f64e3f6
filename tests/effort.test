package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char effort.tcl]

proc case {gate} {
    ebtest::slurp [ebtest::path tests cases effort_${gate}_typ.out]
}

proc case_values {{swap_inv 0}} {
    set values {}
    foreach gate {inv nand2 nor2 nand3 a21oi} {
        set text [case $gate]
        if {$swap_inv && $gate eq "inv"} {
            set text [string map {rise_ fall_ fall_ rise_} $text]
        }
        dict set values $gate [::effort::parse $text [::effort::gate_measures $gate]]
    }
    return $values
}

# fitter
test effort-fit-exact "a straight line comes back exactly" -body {
    lassign [::effort::fit {{1 5.0} {2 8.0} {4 14.0} {6 20.0} {8 26.0}}] slope intercept worst
    list $slope $intercept $worst
} -result {3.0 2.0 0.0}

test effort-fit-order "points in the other order give the same line" -body {
    lassign [::effort::fit {{8 26.0} {6 20.0} {4 14.0} {2 8.0} {1 5.0}}] slope intercept
    list $slope $intercept
} -result {3.0 2.0}

test effort-fit-worst "the worst residual is the largest, wherever it lies" -body {
    set a [lindex [::effort::fit {{1 5.5} {2 8.0} {4 14.0} {6 20.0} {8 26.0}}] 2]
    set b [lindex [::effort::fit {{1 5.0} {2 8.0} {4 14.0} {6 20.0} {8 26.5}}] 2]
    list [expr {$a > 1.0}] [expr {$b > 1.0}]
} -result {1 1}

test effort-missing-point "a missing point fails" -body {
    ::effort::parse [regsub -line {^rise_a_6 .*$} [case inv] {}] [::effort::gate_measures inv]
} -returnCodes error -result "effort: no measure rise_a_6"

test effort-nonnumeric "a failed measure fails" -body {
    ::effort::parse [regsub -line {^fall_b_2 .*$} [case nand2] {fall_b_2 = failed}] \
        [::effort::gate_measures nand2]
} -returnCodes error -result "effort: measure fall_b_2 is 'failed'"

test effort-nan "a measure of NaN fails" -body {
    ::effort::parse [regsub -line {^rise_a_4 .*$} [case inv] {rise_a_4 = nan}] \
        [::effort::gate_measures inv]
} -returnCodes error -result "effort: measure rise_a_4 is 'nan'"

test effort-empty "an empty measure line fails" -body {
    ::effort::parse [regsub -line {^fall_a_8 .*$} [case nor2] {fall_a_8 =}] \
        [::effort::gate_measures nor2]
} -returnCodes error -result "effort: measure fall_a_8 is ''"

test effort-failed-ngspice "a failed ngspice run fails the study, never a zero" -body {
    set child [interp create]
    $child eval [list source [ebtest::path char effort.tcl]]
    $child eval {
        proc ::effort::jobs {{only ""}} {list {gate ebtaper inv typ_3p30V_25C}}
        proc ::effort::gate_deck {args} {return "* broken deck\nxu1 a y nosuchcell\n.tran 1p 1n\n.end"}
    }
    set status [catch {$child eval [list ::effort::run [ebtest::workdir effort-failed] 1]} message]
    interp delete $child
    list $status [string match "effort: *" $message]
} -result {1 1}

# chain decks
proc deck_nodes {deck {cell ebtaper_inv_1}} {
    set drives {}
    set loads {}
    foreach line [split $deck \n] {
        if {![regexp "^x\\S+\\s+(\\S+)\\s+(\\S+)\\s+vdd 0 $cell\$" $line -> in out]} continue
        dict incr loads $in
        dict set drives $out 1
    }
    list $drives $loads
}

test effort-chain-fanout "every stage and side load of a chain drives h inputs" -body {
    set counts {}
    foreach h {1 4 8} {
        lassign [deck_nodes [::effort::gate_deck ebtaper inv typ_3p30V_25C $h]] drives loads
        set driving {}
        set unloaded {}
        foreach node [dict keys $drives] {
            if {[dict exists $loads $node]} {
                lappend driving [dict get $loads $node]
            } elseif {![string match m* $node]} {
                lappend unloaded $node
            }
        }
        lappend counts [lsort -unique $driving] $unloaded
    }
    set counts
} -result {1 {} 4 {} 8 {}}

test effort-chain-drive "a drive's chain is all that drive, each stage driving h inputs" -body {
    set counts {}
    foreach h {1 4 8} {
        set deck [::effort::gate_deck ebtaper inv_8 typ_3p30V_25C $h]
        lassign [deck_nodes $deck ebtaper_inv_8] drives loads
        set driving {}
        foreach node [dict keys $drives] {
            if {[dict exists $loads $node]} {lappend driving [dict get $loads $node]}
        }
        set others [llength [regexp -all -inline -line {^x.* ebtaper_inv_[124]$} $deck]]
        lappend counts [lsort -unique $driving] $others
    }
    set counts
} -result {1 0 4 0 8 0}

test effort-chain-measured "the gate under test is the third stage" -body {
    set deck [::effort::gate_deck ebtaper inv typ_3p30V_25C 4]
    list [regexp -line {^xs1_1 in1 s1_1 } $deck] [regexp -line {^xs2_1 s1_1 s2_1 } $deck] \
        [regexp -line {^xu_1 s2_1 u_1 } $deck] \
        [regexp -line {^\.meas tran rise_a_4 trig v\(s2_1\) .* fall=1 targ v\(u_1\) .* rise=1$} $deck]
} -result {1 1 1 1}

test effort-chain-held "the other input is held in every stage of a NAND2 chain" -body {
    set deck [::effort::gate_deck ebtaper nand2 typ_3p30V_25C 2]
    set ports [::effort::ports [::effort::netlist_file ebtaper ebtaper_nand2_1] ebtaper_nand2_1]
    set held {}
    foreach line [split $deck \n] {
        if {![regexp {^x[lm]?(?:s1|s2|u)_(\d+)} $line -> k]} continue
        set other [lindex {- B A} $k]
        lappend held $other:[lindex $line [expr {[lsearch $ports $other] + 1}]]
    }
    list [llength $held] [lsort -unique $held]
} -result {30 {A:vdd B:vdd}}

# plots
test effort-plot-line "each plotted line meets its fit at h = 4" -body {
    set values [case_values]
    lassign [::effort::plot_script $values plot.dat plot.png title] text script
    set lines [regexp -all -inline {([-0-9.e+]+)\*x\+([-0-9.e+]+) with lines} $script]
    set bad {}
    set k 0
    foreach {gate input} {inv A nand2 A nand2 B nor2 A nor2 B} {
        lassign [lrange $lines [expr {$k * 3}] [expr {$k * 3 + 2}]] all slope intercept
        incr k
        set plotted [expr {$slope * 4 + $intercept}]
        lassign [::effort::fit [::effort::points [dict get $values $gate] $input]] fitted_slope fitted_intercept
        set fitted [expr {($fitted_slope * 4 + $fitted_intercept) * 1e12}]
        if {abs($plotted - $fitted) > 0.001 * $fitted} {lappend bad "$gate $input"}
    }
    list $k $bad
} -result {5 {}}

test effort-plot-points "the plotted points are the measured delays in ps" -body {
    set values [case_values]
    lassign [::effort::plot_script $values plot.dat plot.png title] text
    set block [lindex [split $text "#"] 1]
    list [lindex [split [string trim $block] \n] 0] [lindex [split [string trim $block] \n] 3]
} -result {{inv A} {4 143.6211}}

# figures of the three gates at tt
test effort-block "tau, p_inv and FO4 from the inverter" -body {
    set block [::effort::block [case_values]]
    list [dict get $block tau] [dict get $block p_inv] [dict get $block fo4] \
        [dict get $block gates inv A g]
} -result {30.42 0.7204 143.6 1}

test effort-swap "rise and fall exchanged move fo4_rise and fo4_fall only" -body {
    set plain [::effort::block [case_values]]
    set swapped [::effort::block [case_values 1]]
    set moved {}
    foreach key {tau p_inv fo4 fo4_rise fo4_fall} {
        if {[dict get $plain $key] ne [dict get $swapped $key]} {lappend moved $key}
    }
    list $moved [expr {[dict get $plain fo4_rise] == [dict get $swapped fo4_fall]}]
} -result {{fo4_rise fo4_fall} 1}

test effort-residual-bound "a worst residual just past the bound fails" -body {
    set saved $::effort::residual_bound_pct
    set worst [dict get [::effort::block [case_values]] residual_pct]
    set ::effort::residual_bound_pct [expr {$worst - 0.01}]
    set below [catch {::effort::block [case_values]} message]
    set ::effort::residual_bound_pct [expr {$worst + 0.01}]
    set above [catch {::effort::block [case_values]}]
    set ::effort::residual_bound_pct $saved
    list $below $above [string match "effort: a fit misses a point by *" $message]
} -result {1 0 1}

# drives
proc cin_case {} {
    ebtest::slurp [ebtest::path tests cases effort_cin_typ.out]
}

test effort-cin-parse "the input charges are read, signed as ngspice gives them" -body {
    set values [::effort::parse [cin_case] [::effort::cin_measures]]
    list [dict size $values] [dict get $values q_rise_inv_8] [dict get $values q_fall_inv_1] \
        [dict get $values q_rise_nor2_B]
} -result {28 -1.22293e-13 1.65361e-14 -2.02886e-14}

test effort-cin-missing "a missing charge fails" -body {
    ::effort::parse [regsub -line {^q_fall_inv_4 .*$} [cin_case] {}] [::effort::cin_measures]
} -returnCodes error -result "effort: no measure q_fall_inv_4"

test effort-cin-nonnumeric "a failed charge measure fails" -body {
    ::effort::parse [regsub -line {^q_rise_inv_8 .*$} [cin_case] {q_rise_inv_8 = failed}] \
        [::effort::cin_measures]
} -returnCodes error -result "effort: measure q_rise_inv_8 is 'failed'"

test effort-cin-garbled "a garbled charge fails" -body {
    ::effort::parse [regsub -line {^q_rise_inv_2 .*$} [cin_case] {q_rise_inv_2 = -3.1e-1x4}] \
        [::effort::cin_measures]
} -returnCodes error -result "effort: measure q_rise_inv_2 is '-3.1e-1x4'"

test effort-cin-case "the charges of the case give inv_1 5.01 fF and the NAND2 and NOR2 inputs theirs" -body {
    set cins [::effort::cin_figures [::effort::parse [cin_case] [::effort::cin_measures]] 3.3]
    lmap drive {inv_1 inv_8 nand2_A nand2_B nor2_A nor2_B} {format %.2f [dict get $cins $drive]}
} -result {5.01 37.07 5.72 5.59 5.97 6.15}

test effort-cin-deck "each entry has its own source and four copies of its cell on its output, each loaded alike" -body {
    set deck [::effort::cin_deck typ_3p30V_25C]
    set found {}
    dict for {name entry} [::effort::cin_cells] {
        lassign $entry cell input others
        set order [::effort::ports [::effort::netlist_file ebtaper $cell] $cell]
        set at [lsearch -exact $order $input]
        set loads {}
        set cells {}
        foreach line [split $deck \n] {
            if {![regexp "^x\[ulm\]_${name}(?:_\\S+)?\\s" $line]} continue
            set words [lrange $line 1 end]
            dict incr loads [lindex $words $at]
            lappend cells [lindex $words end]
            dict for {pin level} $others {
                if {[lindex $words [lsearch -exact $order $pin]] ne $level} {lappend cells held_wrong}
            }
        }
        set outputs [lsort -unique [lmap j {1 2 3 4} {dict get $loads l_${name}_$j}]]
        lappend found $name [dict get $loads a_$name] [dict get $loads y_$name] $outputs \
            [lsort -unique $cells] \
            [regexp -line "^vin_$name a_$name 0 pulse\\(0 3.3 " $deck] \
            [llength [regexp -all -inline -line "^\\.meas tran q_\\w+_$name integ i\\(vin_$name\\) " $deck]]
    }
    lappend found [regexp -line {^x.* m=} $deck]
} -result {inv_1 1 4 4 ebtaper_inv_1 1 2 inv_2 1 4 4 ebtaper_inv_2 1 2 inv_4 1 4 4 ebtaper_inv_4 1 2 inv_8 1 4 4 ebtaper_inv_8 1 2 nand2_A 1 4 4 ebtaper_nand2_1 1 2 nand2_B 1 4 4 ebtaper_nand2_1 1 2 nor2_A 1 4 4 ebtaper_nor2_1 1 2 nor2_B 1 4 4 ebtaper_nor2_1 1 2 nand3_A 1 4 4 ebtaper_nand3_1 1 2 nand3_B 1 4 4 ebtaper_nand3_1 1 2 nand3_C 1 4 4 ebtaper_nand3_1 1 2 a21oi_A1 1 4 4 ebtaper_a21oi_1 1 2 a21oi_A2 1 4 4 ebtaper_a21oi_1 1 2 a21oi_B1 1 4 4 ebtaper_a21oi_1 1 2 0}

test effort-cin-no-netlist "a drive with no netlist fails" -body {
    set child [interp create]
    $child eval [list source [ebtest::path char effort.tcl]]
    set status [catch {$child eval {
        dict set ::effort::sets ebtaper drives inv_16 ebtaper_inv_16
        ::effort::cin_deck typ_3p30V_25C
    }} message]
    interp delete $child
    list $status [string match "effort: *ebtaper_inv_16.spice is missing or unreadable" $message]
} -result {1 1}

test effort-jobs "one cin job a corner, the drives' chains at their fan-outs, the AOI21's largest chain first" -body {
    set jobs [::effort::jobs]
    set cin [lsearch -all -inline -index 0 $jobs cin]
    set inv_8 [lsearch -all -inline -index 2 $jobs inv_8]
    list [lsort -index 3 $cin] [llength $inv_8] [lindex $jobs 0]
} -result [list {{cin ebtaper cin slow_3p00V_25C {}} {cin ebtaper cin typ_3p30V_25C {}}} \
    [expr {2 * [llength $::effort::drive_fanouts]}] \
    [list gate ebtaper a21oi typ_3p30V_25C [lindex [lsort -integer $::effort::fanouts] end]]]

test effort-jobs-only "a run of three ebtaper gates has their chains, the drives, cin and loads, and nothing else" -body {
    set jobs [::effort::jobs {ebtaper/inv ebtaper/nand2 ebtaper/nor2}]
    set gates [lsort -unique [lmap job [lsearch -all -inline -index 0 $jobs gate] {lindex $job 2}]]
    list [llength [lsearch -all -index 1 $jobs kit]] $gates [llength $jobs] \
        [llength [lsearch -all -index 0 $jobs cin]] [llength [lsearch -all -index 0 $jobs load]]
} -result [list 0 {inv inv_2 inv_4 inv_8 nand2 nor2} \
    [expr {2 * (3 * [llength $::effort::fanouts] + 3 * [llength $::effort::drive_fanouts] + 2)}] 2 2]

test effort-jobs-kit "a run of the kit set alone has its gates only" -body {
    set jobs [::effort::jobs kit]
    list [llength [lsearch -all -index 1 $jobs ebtaper]] [lsort -unique [lmap job $jobs {lindex $job 0}]] \
        [llength $jobs]
} -result [list 0 gate [expr {2 * 5 * [llength $::effort::fanouts]}]]

test effort-jobs-all "an empty scope is the whole study" -body {
    expr {[llength [::effort::jobs]] == [llength [::effort::jobs {ebtaper kit}]]}
} -result 1

test effort-jobs-unknown "a set or gate that the study does not have, or a scope without inv, fails" -body {
    list [catch {::effort::jobs nokit} a] $a [catch {::effort::jobs ebtaper/nand9} b] $b \
        [catch {::effort::jobs ebtaper/nand2} c] $c
} -result {1 {effort: no cell set nokit} 1 {effort: no gate nand9} 1 {effort: a run of the ebtaper set needs its inv for tau}}

test effort-jobs-size "the jobs come largest deck first, by their count of devices" -body {
    set sizes [lmap job [::effort::jobs] {::effort::size $job}]
    set rising 0
    foreach a [lrange $sizes 0 end-1] b [lrange $sizes 1 end] {
        if {$b > $a} {incr rising}
    }
    list $rising [::effort::size {gate ebtaper inv_8 typ_3p30V_25C 8}] \
        [::effort::size {gate kit nand2 slow_3p00V_25C 8}] [::effort::size {cin ebtaper cin typ_3p30V_25C {}}]
} -result {0 3216 1608 2100}

test effort-devices "devices are counted in the named subcircuit only" -body {
    list [::effort::devices [::effort::netlist_file ebtaper ebtaper_inv_8] ebtaper_inv_8] \
        [::effort::devices [::effort::netlist_file kit sg13g2_nand2_1] sg13g2_nand2_1] \
        [catch {::effort::devices [::effort::netlist_file ebtaper ebtaper_inv_8] ebtaper_inv_1} message] \
        [string match "effort: no subcircuit ebtaper_inv_1 in *" $message]
} -result {16 4 1 1}

# Made-up charges at 2 V and chains at tau = 20 ps, for hand arithmetic:
# inv_1 draws 10 fC and returns 12 fC, so 5.5 fF, and inv_2 draws 21 and
# returns 23, so 11 fF and a cin of 2.  Each edge of a chain lies 2% off the
# line d = slope h + intercept, rise above and fall below.
set hand_charges {
    inv_1 {-10e-15 12e-15} inv_2 {-21e-15 23e-15} inv_4 {-40e-15 44e-15} inv_8 {-80e-15 82e-15}
    nand2_A {-12e-15 13e-15} nand2_B {-11e-15 12e-15} nor2_A {-13e-15 14e-15} nor2_B {-15e-15 14e-15}
    nand3_A {-15e-15 16e-15} nand3_B {-14e-15 15e-15} nand3_C {-14e-15 14e-15}
    a21oi_A1 {-26e-15 27e-15} a21oi_A2 {-22e-15 23e-15} a21oi_B1 {-23e-15 24e-15}
}
set hand_lines {inv_2 {19e-12 11e-12} inv_4 {18e-12 10e-12} inv_8 {21e-12 9e-12}}

proc hand_values {charges} {
    set values {}
    dict for {drive charge} $charges {
        dict set values q_rise_$drive [lindex $charge 0]
        dict set values q_fall_$drive [lindex $charge 1]
    }
    return $values
}

proc hand_chains {lines {bend {}}} {
    set chains {}
    dict for {drive line} $lines {
        lassign $line slope intercept
        foreach h [::effort::fanouts_of $drive] {
            set d [expr {$slope * $h + $intercept}]
            if {[dict exists $bend $drive $h]} {set d [expr {$d * [dict get $bend $drive $h]}]}
            dict set chains $drive [::effort::measure rise A $h] [expr {$d * 1.02}]
            dict set chains $drive [::effort::measure fall A $h] [expr {$d * 0.98}]
        }
    }
    return $chains
}

proc swapped {tree a b} {
    set copy $tree
    dict set copy $a [dict get $tree $b]
    dict set copy $b [dict get $tree $a]
    return $copy
}

test effort-drive-hand "cin, cin_ff, g and p of each drive by hand" -body {
    set block [::effort::drive_block [hand_values $hand_charges] [hand_chains $hand_lines] 20e-12 2.0]
    list [dict get $block cin_ff] [dict get $block drives]
} -result {5.5 {inv_2 {cin 2 cin_ff 11 g 0.95 p 0.55} inv_4 {cin 3.818 cin_ff 21 g 0.9 p 0.5} inv_8 {cin 7.364 cin_ff 40.5 g 1.05 p 0.45}}}

test effort-drive-inputs "the cin of each gate input by hand, against inv_1's 11 fC" -body {
    dict get [::effort::drive_block [hand_values $hand_charges] [hand_chains $hand_lines] 20e-12 2.0] inputs
} -result {inv {A 1} nand2 {A 1.136 B 1.045} nor2 {A 1.227 B 1.318} nand3 {A 1.409 B 1.318 C 1.273} a21oi {A1 2.409 A2 2.045 B1 2.136}}

test effort-drive-inputs-swap "the cins of nand2 A and nor2 B follow their own charges" -body {
    dict get [::effort::drive_block [hand_values [swapped $hand_charges nand2_A nor2_B]] \
        [hand_chains $hand_lines] 20e-12 2.0] inputs
} -result {inv {A 1} nand2 {A 1.318 B 1.045} nor2 {A 1.227 B 1.136} nand3 {A 1.409 B 1.318 C 1.273} a21oi {A1 2.409 A2 2.045 B1 2.136}}

test effort-drive-swap "the figures of inv_2 and inv_4 follow their own charges and chains" -body {
    set block [::effort::drive_block [hand_values [swapped $hand_charges inv_2 inv_4]] \
        [hand_chains [swapped $hand_lines inv_2 inv_4]] 20e-12 2.0]
    dict get $block drives
} -result {inv_2 {cin 3.818 cin_ff 21 g 0.9 p 0.5} inv_4 {cin 2 cin_ff 11 g 0.95 p 0.55} inv_8 {cin 7.364 cin_ff 40.5 g 1.05 p 0.45}}

test effort-drive-edges "drawn and returned charges exchanged give the same cin" -body {
    set exchanged [dict map {drive charge} $hand_charges {
        lassign $charge rise fall
        list [expr {-$fall}] [expr {-$rise}]
    }]
    set plain [::effort::drive_block [hand_values $hand_charges] [hand_chains $hand_lines] 20e-12 2.0]
    set other [::effort::drive_block [hand_values $exchanged] [hand_chains $hand_lines] 20e-12 2.0]
    expr {[dict get $plain drives] eq [dict get $other drives]}
} -result 1

test effort-drive-sign "a charge of zero or of the wrong sign fails" -body {
    set results {}
    set messages {}
    foreach charge {{0.0 12e-15} {10e-15 12e-15} {-10e-15 0.0} {-10e-15 -12e-15} {-1e-18 1e-18}} {
        lappend results [catch {::effort::cin_figures \
            [hand_values [dict replace $hand_charges inv_1 $charge]] 2.0} message]
        if {[lindex $results end]} {lappend messages $message}
    }
    list $results [lsort -unique $messages]
} -result {{1 1 1 1 0} {{effort: input charge of inv_1 is not drawn and returned}}}

test effort-drive-residual "a drive's fit just past the bound fails" -body {
    set saved $::effort::residual_bound_pct
    set chains [hand_chains $hand_lines [list inv_4 [list [lindex $::effort::drive_fanouts end] 1.03]]]
    set values [hand_values $hand_charges]
    set worst [dict get [::effort::drive_block $values $chains 20e-12 2.0] residual_pct]
    set ::effort::residual_bound_pct [expr {$worst - 0.01}]
    set below [catch {::effort::drive_block $values $chains 20e-12 2.0} message]
    set ::effort::residual_bound_pct [expr {$worst + 0.01}]
    set above [catch {::effort::drive_block $values $chains 20e-12 2.0}]
    set ::effort::residual_bound_pct $saved
    list [expr {$worst > 1.0}] $below $above [string match "effort: a fit misses a point by *" $message]
} -result {1 1 0 1}

test effort-drive-case "the inv_8 chains of the case give g and p near the committed figures" -body {
    set measures [::effort::parse [ebtest::slurp [ebtest::path tests cases effort_inv_8_typ.out]] \
        [::effort::gate_measures inv_8]]
    set tau [lindex [::effort::fit [::effort::points [dict get [case_values] inv] A]] 0]
    lassign [::effort::line_figures [::effort::points $measures A {1 2 4 6 8}] $tau] g p
    list $g $p
} -result {0.9273 0.5439}

test effort-drive-missing "a drive's missing point fails" -body {
    ::effort::parse [regsub -line {^fall_a_2 .*$} \
        [ebtest::slurp [ebtest::path tests cases effort_inv_8_typ.out]] {}] \
        [::effort::gate_measures inv_8]
} -returnCodes error -result "effort: no measure fall_a_2"

# drift comparison
set committed [::effort::read_results [ebtest::path char results effort.tcl]]

proc scaled {tree path factor} {
    dict set tree {*}$path [expr {[dict get $tree {*}$path] * $factor}]
    return $tree
}

test effort-compare-same "nothing moves against itself" -body {
    ::effort::compare $committed $committed 2.0
} -result {}

test effort-compare-up "a figure 2.1% up is found, 1.9% is not" -body {
    set path {typ_3p30V_25C ebtaper gates nor2 B g}
    list [llength [::effort::compare $committed [scaled $committed $path 1.021] 2.0]] \
        [llength [::effort::compare $committed [scaled $committed $path 1.019] 2.0]]
} -result {1 0}

test effort-compare-down "a figure 2.1% down is found, 1.9% is not" -body {
    set path {slow_3p00V_25C loads pgate_pf}
    list [llength [::effort::compare $committed [scaled $committed $path 0.979] 2.0]] \
        [llength [::effort::compare $committed [scaled $committed $path 0.981] 2.0]]
} -result {1 0}

test effort-compare-drive "a drive's p 2.1% up is found, 1.9% is not, and a lost cin_ff is found" -body {
    set path {typ_3p30V_25C ebtaper drives inv_8 p}
    set lost $committed
    dict unset lost slow_3p00V_25C ebtaper cin_ff
    list [llength [::effort::compare $committed [scaled $committed $path 1.021] 2.0]] \
        [llength [::effort::compare $committed [scaled $committed $path 1.019] 2.0]] \
        [::effort::compare $committed $lost 2.0]
} -result {1 0 {{slow_3p00V_25C/ebtaper/cin_ff is missing}}}

test effort-format "the committed file is exactly as written, drives after gates" -body {
    set text [ebtest::slurp [ebtest::path char results effort.tcl]]
    set ebtaper [dict get $committed typ_3p30V_25C ebtaper]
    list [expr {"[::effort::format_results $committed]\n" eq $text}] \
        [lrange [dict keys $ebtaper] end-2 end] \
        [regexp -all {\n        \}\n        drives \{\n} $text]
} -result {1 {cin_ff gates drives} 2}

test effort-compare-missing "a figure missing from the fresh run is found" -body {
    ::effort::compare $committed [dict remove $committed slow_3p00V_25C] 2.0
} -match glob -result {{slow_3p00V_25C/* is missing}*}

test effort-compare-extra "a figure not committed is found" -body {
    set extra $committed
    dict set extra typ_3p30V_25C kit fo8 1.0
    ::effort::compare $committed $extra 2.0
} -result {{typ_3p30V_25C/kit/fo8 is not in the committed figures}}

test effort-garbled "a garbled results file fails" -body {
    ::effort::read_results [ebtest::path tests cases effort_garbled.tcl]
} -returnCodes error -match glob -result "effort: * is not a dict of corners"

test effort-clamp "the load devices come from the kit's io CDL" -body {
    list [::effort::clamp_device sg13g2_Clamp_P15N15D sg13_hv_pmos] \
        [::effort::clamp_device sg13g2_Clamp_N15N15D sg13_hv_nmos]
} -result {{199.8u 600.0n 30} {66.000u 600.0n 15}}

# The study again, against the committed figures, over the cells that size
# the slice and predict its tapers: ebtaper_inv_1, _nand2_1, _nor2_1, the
# drives X2 to X8, every input capacitance and the loads, at both corners.
# The NAND3, the AOI21 and the kit's cells at 1.2 V, whose figures only the
# datasheets, the calculator's worked paths and the notes read, are renewed
# by `make sizes` and not run here, for CI's time on two cores (the
# characterisation notes, section CI and the study; a miss row names it)
set drift_scope {ebtaper/inv ebtaper/nand2 ebtaper/nor2}

# Figures less those that a run of drift_scope does not make: the kit's set,
# the g and p of the NAND3 and the AOI21, and the worst residual, which is
# the worst over the gates that a run measures
proc drift_figures {figures} {
    dict for {corner blocks} $figures {
        dict unset figures $corner kit
        dict set figures $corner ebtaper [dict remove [dict get $figures $corner ebtaper] residual_pct]
        foreach gate {nand3 a21oi} {
            dict for {input pins} [dict get $blocks ebtaper gates $gate] {
                dict set figures $corner ebtaper gates $gate $input [dict remove $pins g p]
            }
        }
    }
    return $figures
}

test effort-drift-committed "the drift leaves out the kit, the g and p of NAND3 and AOI21 and the worst residual, and nothing else" -body {
    set kept [lmap path [::effort::leaves [drift_figures $committed]] {join $path /}]
    set all [lmap path [::effort::leaves $committed] {join $path /}]
    set gone [lmap path $all {expr {$path in $kept ? [continue] : $path}}]
    list [llength [lsearch -all $gone */kit/*]] \
        [llength [lsearch -all -regexp $gone {/ebtaper/gates/(nand3|a21oi)/[A-Z0-9]+/[gp]$}]] \
        [llength [lsearch -all $gone */ebtaper/residual_pct]] \
        [llength $gone] [llength [lsearch -all $kept */ebtaper/gates/nand3/A/cin]]
} -result {62 24 2 88 2}

set fresh ""
test effort-drift "a fresh study of the sizing cells moves no figure more than 2%" -body {
    set ::fresh [::effort::run [ebtest::workdir effort-drift] "" $drift_scope]
    ::effort::compare [drift_figures $committed] [drift_figures $::fresh] 2.0
} -result {}

# the fresh figures over the committed ones, which keep what the run leaves out
test effort-drift-sizes "the fresh study gives the committed taper sizes" -body {
    source [ebtest::path slice sizing.tcl]
    set merged $committed
    foreach path [::effort::leaves $::fresh] {
        dict set merged {*}$path [dict get $::fresh {*}$path]
    }
    set file [file join [ebtest::workdir effort-drift-sizes] effort.tcl]
    set fd [open $file w]
    puts $fd [::effort::format_results $merged]
    close $fd
    set sized [::sizing::size_all $file]
    set written [::sizing::read_sizes [ebtest::path slice sizes.tcl]]
    set moved {}
    foreach chain {pgate ngate} {
        foreach key {input stages cells} {
            if {[dict get $sized $chain $key] ne [dict get $written $chain $key]} {
                lappend moved $chain/$key
            }
        }
    }
    set moved
} -result {}

test effort-fo4 "FO4 within 10% of tau (4 + p_inv), every corner and set" -body {
    set bad {}
    dict for {corner blocks} $committed {
        foreach set {ebtaper kit} {
            set block [dict get $blocks $set]
            set predicted [expr {[dict get $block tau] * (4 + [dict get $block p_inv])}]
            if {abs([dict get $block fo4] - $predicted) > 0.10 * $predicted} {
                lappend bad $corner/$set
            }
        }
    }
    set bad
} -result {}

# Hand estimates from the characterisation notes: tau of ebtaper_inv_1 at tt
# from its devices' effective currents and gate area, and W L Cox of each pad
# driver
test effort-tau-hand "tau at tt within a factor of 1.5 of the hand estimate" -body {
    set ratio [expr {[dict get $fresh typ_3p30V_25C ebtaper tau] / 35.6}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

test effort-load-hand "each load between half and 1.2 times W L Cox" -body {
    set pgate [expr {[dict get $fresh typ_3p30V_25C loads pgate_pf] / 0.596}]
    set ngate [expr {[dict get $fresh typ_3p30V_25C loads ngate_pf] / 0.184}]
    list [expr {$pgate > 0.5 && $pgate < 1.2}] [expr {$ngate > 0.5 && $ngate < 1.2}]
} -result {1 1}

# Input capacitance of each drive at tt with its output unloaded, from the
# layout check.  The charge over a whole edge depends only on the node
# voltages at its ends, so the load of the study must not move it.
test effort-cin-unloaded "each cin_ff within 1% of the unloaded figure" -body {
    set bad {}
    set block [dict get $fresh typ_3p30V_25C ebtaper]
    foreach {drive unloaded} {inv_1 5.01 inv_2 9.44 inv_4 18.64 inv_8 37.05} {
        set path [expr {$drive eq "inv_1" ? "cin_ff" : "drives $drive cin_ff"}]
        if {abs([dict get $block {*}$path] - $unloaded) > 0.01 * $unloaded} {lappend bad $drive}
    }
    set bad
} -result {}

# The characteriser finds pin capacitance by another deck, an unloaded cell
# under a ramp, so the committed Liberty is a second simulation of each input
test effort-cin-liberty "each NAND2 and NOR2 input's cin within 2% of the typical Liberty's pin capacitance over inv_1's" -body {
    source [ebtest::path char liberty_reader.tcl]
    set library [::libreader::read [ebtest::path lib ebtaper_typ_3p30V_25C.lib]]
    proc pin_cap {library cell pin} {
        set group [lindex [::libreader::pin_groups [lindex [::libreader::named $library cell $cell] 0] $pin] 0]
        return [lindex [::libreader::attributes $group capacitance] 0]
    }
    set unit [pin_cap $library ebtaper_inv_1 A]
    set bad {}
    foreach {gate cell} {nand2 ebtaper_nand2_1 nor2 ebtaper_nor2_1} {
        foreach input {A B} {
            set liberty [expr {[pin_cap $library $cell $input] / $unit}]
            set study [dict get $committed typ_3p30V_25C ebtaper gates $gate $input cin]
            if {abs($study - $liberty) > 0.02 * $liberty} {lappend bad $gate/$input}
        }
    }
    set bad
} -result {}

# A drive of n fingers has n times the current of inv_1, so its g is its cin
# over n; the two come from different jobs
test effort-drive-g "each drive's g within 3% of its cin per finger, every corner" -body {
    set bad {}
    dict for {corner blocks} $fresh {
        dict for {drive figures} [dict get $blocks ebtaper drives] {
            set fingers [string range $drive 4 end]
            set per_finger [expr {[dict get $figures cin] / $fingers}]
            if {abs([dict get $figures g] - $per_finger) > 0.03 * $per_finger} {
                lappend bad $corner/$drive
            }
        }
    }
    set bad
} -result {}

test effort-calculator "the calculator reads the committed figures" -body {
    lassign [ebtest::run tclsh [ebtest::path le size.tcl] -gates "inv nand2 nor2" \
        -cin 1 -cout 64 -data [ebtest::path char results effort.tcl] \
        -corner slow_3p00V_25C] status output
    list $status [regexp -line {^F = [0-9.]+$} $output]
} -result {0 1}

# second simulation: the plain FO4 chain deck
source [ebtest::path char checks fo4_chain.tcl]
set chain_case [::fo4chain::measures [ebtest::slurp [ebtest::path tests cases fo4_chain.out]]]
set typical [dict get $committed typ_3p30V_25C ebtaper]

# a block whose FO4 and tau (4 + p_inv) both lie at factor times delay
proc consistent {delay factor} {
    set fo4 [expr {$delay * $factor}]
    dict create tau [expr {$fo4 / 4.75}] p_inv 0.75 fo4 $fo4
}

test fo4chain-measures "the chain's delay is read in ps" -body {
    format %.2f [dict get $chain_case fo4]
} -result 143.71

test fo4chain-agree "the committed study agrees with the chain" -body {
    ::fo4chain::judge $chain_case $typical
} -result {}

test fo4chain-fanout-one "the fan-out-1 drive's figures fail" -body {
    # tau, p_inv and FO4 that the study gave when each gate was driven by a
    # copy of itself that drove nothing else
    llength [::fo4chain::judge $chain_case {tau 20.53 p_inv 1.554 fo4 114.1}]
} -result 2

test fo4chain-tau-twice "tau twice or half as large fails" -body {
    set up [dict replace $typical tau [expr {[dict get $typical tau] * 2}]]
    set down [dict replace $typical tau [expr {[dict get $typical tau] / 2}]]
    list [::fo4chain::judge $chain_case $up] [llength [::fo4chain::judge $chain_case $down]]
} -match glob -result {{{study tau (4 + p_inv) * ps is +* off the chain's 143.7 ps}} 1}

test fo4chain-limit "5.1% off fails and 4.9% passes, above and below" -body {
    set delay [dict get $chain_case fo4]
    lmap factor {1.051 1.049 0.949 0.951} {
        llength [::fo4chain::judge $chain_case [consistent $delay $factor]]
    }
} -result {2 0 2 0}

test fo4chain-missing "a missing measure fails" -body {
    ::fo4chain::measures [regsub -line {^fo4_fall .*$} [ebtest::slurp [ebtest::path tests cases fo4_chain.out]] {}]
} -returnCodes error -result "fo4chain: the deck printed no fo4_fall"

test fo4chain-failed "a failed measure fails" -body {
    ::fo4chain::measures [regsub -line {^fo4 .*$} [ebtest::slurp [ebtest::path tests cases fo4_chain.out]] {fo4 = failed}]
} -returnCodes error -result "fo4chain: fo4 is 'failed'"

test fo4chain-no-tau "a study block without tau fails" -body {
    ::fo4chain::judge $chain_case [dict remove $typical tau]
} -returnCodes error -result "fo4chain: the study gives no tau"

# second simulation of a gate: a chain of NAND3s, each driving four A inputs
set nand3_names {stage stage_rise stage_fall}
set nand3_case [::fo4chain::measures [ebtest::slurp [ebtest::path tests cases nand3_chain.out]] $nand3_names]

# a block whose NAND3 A figures put the stage at factor times delay
proc nand3_block {delay factor} {
    set tau 30.0
    dict create tau $tau gates [dict create nand3 [dict create A [dict create g 1.0 \
        p [expr {$delay * $factor / $tau - 4.0}]]]]
}

test gatechain-measures "the NAND3 chain's stage delay is read in ps" -body {
    format %.2f [dict get $nand3_case stage]
} -result 182.24

test gatechain-agree "the committed study's NAND3 agrees with the chain" -body {
    ::fo4chain::judge_gate $nand3_case $typical nand3 A 4
} -result {}

test gatechain-twice "g of the NAND3 twice or half as large fails" -body {
    set figures [dict get $typical gates nand3 A]
    lmap factor {2.0 0.5} {
        set block $typical
        dict set block gates nand3 A g [expr {[dict get $figures g] * $factor}]
        llength [::fo4chain::judge_gate $nand3_case $block nand3 A 4]
    }
} -result {1 1}

test gatechain-limit "5.1% off fails and 4.9% passes, above and below" -body {
    set delay [dict get $nand3_case stage]
    lmap factor {1.051 1.049 0.949 0.951} {
        llength [::fo4chain::judge_gate $nand3_case [nand3_block $delay $factor] nand3 A 4]
    }
} -result {1 0 1 0}

test gatechain-missing "a missing measure or a study without the gate fails" -body {
    list [catch {::fo4chain::measures [regsub -line {^stage_fall .*$} [ebtest::slurp \
            [ebtest::path tests cases nand3_chain.out]] {}] $nand3_names} message] $message \
        [catch {::fo4chain::judge_gate $nand3_case [dict remove $typical gates] nand3 A 4} message] $message \
        [catch {::fo4chain::judge_gate $nand3_case [dict remove $typical tau] nand3 A 4} message] $message
} -result {1 {fo4chain: the deck printed no stage_fall} 1 {fo4chain: the study gives no g and p of nand3 A} 1 {fo4chain: the study gives no tau}}

test gatechain-run "the NAND3 chain deck on the extracted cell agrees with the study" -body {
    set chain [::fo4chain::simulate [ebtest::workdir nand3-chain] nand3_chain ebtaper_nand3_1 $nand3_names]
    ::fo4chain::judge_gate $chain $typical nand3 A 4
} -result {}

test fo4chain-run "the deck on the extracted inverter agrees with the study" -body {
    set chain [::fo4chain::simulate [ebtest::workdir fo4-chain]]
    ::fo4chain::judge $chain $typical
} -result {}

cleanupTests
