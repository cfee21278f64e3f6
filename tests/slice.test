package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char jobs.tcl]
source [ebtest::path slice sizing.tcl]
source [ebtest::path char taper.tcl]

set study [ebtest::path char results effort.tcl]
set typ [::sizing::study $study typ_3p30V_25C]
set committed_sizes [::sizing::read_sizes [ebtest::path slice sizes.tcl]]

proc sizing_cmd {args} {
    ebtest::run sh -c "cd '[ebtest::path]' && exec tclsh slice/sizing.tcl $args"
}

# The slice's schematic netlist as ngspice takes it: the kit's MOS models
# are subcircuits
proc spice_netlist {dir} {
    set text [ebtest::slurp [ebtest::path build cdl ebtaper_slice.cdl]]
    set fd [open [file join $dir slice.spice] w]
    puts $fd [regsub -all -line {^M} $text XM]
    close $fd
    return [file join $dir slice.spice]
}

# A deck run at tt, 3.3 V on the slice's schematic netlist, on another
# netlist given by its path, or on none; returns the log
proc run_deck {name body {netlist schematic}} {
    set dir [ebtest::workdir slice-$name]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set fd [open [file join $dir deck.sp] w]
    puts $fd "* slice test $name\n.lib $models mos_tt\n.temp 25\n.param vdd=3.3"
    if {$netlist eq "schematic"} {
        puts $fd ".include [spice_netlist $dir]"
    } elseif {$netlist ne ""} {
        if {![file readable $netlist]} {error "no netlist $netlist"}
        puts $fd ".include $netlist"
    }
    puts $fd $body
    close $fd
    ::jobs::run [list $dir] deck.sp deck.log 1
    return [ebtest::slurp [file join $dir deck.log]]
}

proc measure {text name} {
    if {![regexp -line "^$name\\s+=\\s*(\\S+)" $text -> value] || ![::jobs::finite $value]} {
        error "no measure $name"
    }
    return $value
}

# choice of the number of stages
test sizing-least-order "of two close candidates the lesser wins, in both orders" -body {
    set three {A 3 15.58}
    set five {A 5 15.60}
    set slower {A 3 15.61}
    list [::sizing::least [list $three $five]] [::sizing::least [list $five $three]] \
        [::sizing::least [list $slower $five]] [::sizing::least [list $five $slower]]
} -result {{A 3 15.58} {A 3 15.58} {A 5 15.60} {A 5 15.60}}

test sizing-least-tie "equal delays go to the fewer stages, then the first input, in any order" -body {
    set candidates {{B 3 15.0} {A 5 15.0} {A 3 15.0}}
    list [::sizing::least $candidates] [::sizing::least [lreverse $candidates]]
} -result {{A 3 15.0} {A 3 15.0}}

test sizing-least-empty "no candidate fails" -body {
    ::sizing::least {}
} -returnCodes error -result "sizing: no candidate chain"

# The NAND2 chain's D(3) and D(5) cross near 0.5144 pF at tt
test sizing-stages-crossover "a load 1% below the 3/5 crossover gives 3 stages, 1% above gives 5" -body {
    lmap load {0.5093 0.5196} {
        set chain [::sizing::size_chain $typ nand2 $load]
        list [dict get $chain stages] [dict get $chain input]
    }
} -result {{3 A} {5 A}}

test sizing-stages-sense "only a gate plus an even number of inverters is a candidate" -body {
    lsort -unique [lmap candidate [::sizing::candidates $typ nor2 0.15] {expr {[lindex $candidate 1] % 2}}]
} -result 1

# rounding: the steps are X1, X2, X4, X8 and repeated X8, split at the
# geometric means sqrt(2), sqrt(8), sqrt(32), sqrt(128) and sqrt(384)
test sizing-round-boundaries "sizes either side of each boundary round to the nearer step" -body {
    lmap size {1.4142 1.4143 2.8284 2.8285 5.6568 5.6569 11.3137 11.3138 19.5959 19.5960 0.3 200} {
        ::sizing::round_size $size
    }
} -result {{ebtaper_inv_1 1} {ebtaper_inv_2 1} {ebtaper_inv_2 1} {ebtaper_inv_4 1} {ebtaper_inv_4 1} {ebtaper_inv_8 1} {ebtaper_inv_8 1} {ebtaper_inv_8 2} {ebtaper_inv_8 2} {ebtaper_inv_8 3} {ebtaper_inv_1 1} {ebtaper_inv_8 25}}

test sizing-round-bad "a size that is no positive number fails" -body {
    lmap size {0 -1 abc nan} {catch {::sizing::round_size $size}}
} -result {1 1 1 1}

# The PGATE chain's last ideal size crosses sqrt(384) at about 0.4365 pF
test sizing-chain-boundary "a chain whose last ideal size falls just past the 2/3 X8 boundary" -body {
    lmap load {0.4360 0.4370} {
        set chain [::sizing::size_chain $typ nand2 $load]
        list [format %.2f [lindex [dict get $chain ideal] end]] [lindex [dict get $chain cells] end]
    }
} -result {{19.58 {ebtaper_inv_8 2}} {19.61 {ebtaper_inv_8 3}}}

# prediction for the chain as built
test sizing-predict-hand "the PGATE chain as built at tt, worked stage by stage" -body {
    set gates [dict get $typ gates]
    set drives [dict get $typ drives]
    set load [expr {420.0 / [dict get $typ cin_ff]}]
    set nand [dict get $gates nand2 A]
    set x4 [dict get $drives inv_4]
    set x8 [dict get $drives inv_8]
    set cin8 [expr {2 * [dict get $x8 cin]}]
    set hand [expr {
        [dict get $nand g] * [dict get $x4 cin] / [dict get $nand cin] + [dict get $nand p]
        + [dict get $x4 g] * $cin8 / [dict get $x4 cin] + [dict get $x4 p]
        + [dict get $x8 g] * $load / $cin8 + [dict get $x8 p]}]
    set code [::sizing::predict $typ {{ebtaper_nand2_1 1} {ebtaper_inv_4 1} {ebtaper_inv_8 2}} A 0.42]
    list [format %.3f $hand] [format %.3f $code]
} -result {14.784 14.784}

test sizing-predict-input "the prediction takes the gate input that D drives" -body {
    set cells {{ebtaper_nor2_1 1} {ebtaper_inv_4 1} {ebtaper_inv_8 1}}
    expr {[::sizing::predict $typ $cells A 0.15] > [::sizing::predict $typ $cells B 0.15]}
} -result 1

test sizing-predict-unknown "a cell with no study figures fails" -body {
    ::sizing::predict $typ {{ebtaper_nand2_1 1} {ebtaper_inv_16 1}} A 0.42
} -returnCodes error -result "sizing: no figures for cell ebtaper_inv_16"

# the generated files
test sizing-committed "sizing the committed study writes the committed sizes and schematic" -body {
    set work [ebtest::workdir sizing-committed]
    lassign [sizing_cmd char/results/effort.tcl $work] status output
    list $status \
        [expr {[ebtest::slurp [file join $work sizes.tcl]] eq [ebtest::slurp [ebtest::path slice sizes.tcl]]}] \
        [expr {[ebtest::slurp [file join $work ebtaper_slice.sch]] eq [ebtest::slurp [ebtest::path slice ebtaper_slice.sch]]}] \
        [regexp -line {^pgate predicted as built at slow_3p00V_25C: \S+ tau, \S+ ps$} $output]
} -result {0 1 1 1}

test sizing-missing-study "a missing study fails" -body {
    lassign [sizing_cmd tests/cases/no_such_study.tcl [ebtest::workdir sizing-missing]] status output
    list $status [string match "sizing: data file tests/cases/no_such_study.tcl is missing*" $output]
} -result {1 1}

test sizing-garbled-study "a study whose braces do not close fails" -body {
    lassign [sizing_cmd tests/cases/effort_garbled.tcl [ebtest::workdir sizing-garbled]] status output
    list $status [string match "sizing: data file * is not a dict of corners" $output]
} -result {1 1}

test sizing-no-cin "a study without the gates' input capacitance fails" -body {
    lassign [sizing_cmd tests/cases/sizing_no_cin.tcl [ebtest::workdir sizing-no-cin]] status output
    list $status [string match "sizing: gate inv input A at typ_3p30V_25C * has no cin" $output]
} -result {1 1}

test sizing-no-drives "a study without the taper drives fails" -body {
    lassign [sizing_cmd tests/cases/sizing_no_drives.tcl [ebtest::workdir sizing-no-drives]] status output
    list $status [string match "sizing: corner typ_3p30V_25C of * has no dict of drives" $output]
} -result {1 1}

# Instances of the slice in its netlist: {name inputs output cell}
proc slice_instances {netlist} {
    set body [lindex [regexp -inline {\.subckt ebtaper_slice .*?\n\.ends} $netlist] 0]
    set result {}
    foreach line [split $body \n] {
        if {![string match x* $line]} continue
        lappend result [list [lindex $line 0] [lrange $line 1 end-4] [lindex $line end-3] [lindex $line end]]
    }
    return $result
}

# A chain walked from D through the gate of the first cell to its output,
# as {cell count} per stage; the instances of a stage share input and output
proc chain_of {netlist first output} {
    set instances [slice_instances $netlist]
    set stages {}
    set net D
    while {$net ne $output} {
        set found {}
        foreach instance $instances {
            lassign $instance name inputs out cell
            if {$net in $inputs && ([llength $stages] || $cell eq $first)} {lappend found $instance}
        }
        if {![llength $found]} {error "no stage on $net"}
        set outs [lsort -unique [lmap instance $found {lindex $instance 2}]]
        set cells [lsort -unique [lmap instance $found {lindex $instance 3}]]
        if {[llength $outs] != 1 || [llength $cells] != 1} {error "the stage on $net is mixed"}
        lappend stages [list $cells [llength $found]]
        set net $outs
        if {[llength $stages] > 20} {error "no end to the chain"}
    }
    return $stages
}

test sizing-netlist-chains "the slice's netlist holds each chain as sized, D to its output" -body {
    set netlist [ebtest::slurp [ebtest::path build cdl ebtaper_slice.cdl]]
    list [expr {[chain_of $netlist ebtaper_nand2_1 PGATE] eq [dict get $committed_sizes pgate cells]}] \
        [expr {[chain_of $netlist ebtaper_nor2_1 NGATE] eq [dict get $committed_sizes ngate cells]}] \
        [llength [dict get $committed_sizes pgate cells]] [llength [dict get $committed_sizes ngate cells]] \
        [regexp -line {^x.* m=} $netlist]
} -result {1 1 3 3 0}

test sizing-netlist-enable "EN is the latch's Q on the NAND2, EN_N its inverse on the NOR2" -body {
    set netlist [ebtest::slurp [ebtest::path build cdl ebtaper_slice.cdl]]
    list [regexp -line {^xlatch OE GATE RESET_B EN VDD VSS ebtaper_dlhrq_1$} $netlist] \
        [regexp -line {^xen_n EN EN_N VDD VSS ebtaper_inv_1$} $netlist] \
        [regexp -line {^xp1 (D EN|EN D) p1 VDD VSS ebtaper_nand2_1$} $netlist] \
        [regexp -line {^xn1 (D EN_N|EN_N D) n1 VDD VSS ebtaper_nor2_1$} $netlist]
} -result {1 1 1 1}

# the slice at transistor level, schematic netlist, and its Verilog model:
# PGATE and NGATE at the end of each phase
set phases {clear 10 high 00 low 11 held_low 11 held_high 00 off_high 10 off_low 10}

# Driver states at the end of each phase of the function deck: 1 within 10%
# of VDD, 0 within 10% of ground, x between
proc phase_states {log} {
    set states {}
    foreach phase {clear high low held_low held_high off_high off_low} {
        set bits {}
        foreach output {pgate ngate} {
            set level [measure $log ${output}_$phase]
            if {$level > 0.9 * 3.3} {
                lappend bits 1
            } elseif {$level < 0.1 * 3.3} {
                lappend bits 0
            } else {
                lappend bits x
            }
        }
        lappend states $phase [join $bits ""]
    }
    return $states
}

test slice-function "clear, transparent, held and disabled phases give the driver states" -body {
    set log [run_deck function [ebtest::slurp [ebtest::path tests cases slice_function.sp]]]
    set states [phase_states $log]
    expr {$states eq $phases ? "match" : $states}
} -result match

test slice-extracted "the netlist extracted from the layout goes through the same phases" -body {
    set log [run_deck extracted [ebtest::slurp [ebtest::path tests cases slice_function.sp]] \
        [ebtest::path build extracted ebtaper_slice.spice]]
    set states [phase_states $log]
    expr {$states eq $phases ? "match" : $states}
} -result match

test slice-phase-levels "a level between the 10% bands reads x, in either output" -body {
    set text {}
    foreach phase {clear high low held_low held_high off_high off_low} {
        append text "pgate_$phase = 3.3\nngate_$phase = 0\n"
    }
    set text [string map {"pgate_low = 3.3" "pgate_low = 2.9" "ngate_off_low = 0" "ngate_off_low = 0.34"} $text]
    phase_states $text
} -result {clear 10 high 10 low x0 held_low 10 held_high 10 off_high 10 off_low 1x}

test slice-model "the Verilog model goes through the same phases alike" -body {
    set work [ebtest::workdir slice-model]
    exec iverilog -gspecify -o [file join $work tb] [ebtest::path tests cases slice_model_tb.v] \
        [ebtest::path build verilog ebtaper_slice.v] 2>@1
    set states {}
    foreach line [split [exec vvp -n [file join $work tb]] \n] {
        if {[regexp {^(\w+) ([01x]{2})$} $line -> phase bits]} {lappend states $phase $bits}
    }
    expr {$states eq $phases ? "match" : $states}
} -result match

# Every output edge of the timing bench, against the model's own path
# delays, within the 1 ps of its time precision
test slice-model-timing "the model's D and OE path delays are its specify delays" -body {
    set model [ebtest::slurp [ebtest::path build verilog ebtaper_slice.v]]
    set delays {}
    foreach {- pin output rise fall} [regexp -all -inline -line {^    \((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);$} $model] {
        dict set delays $pin $output [list $rise $fall]
    }
    set work [ebtest::workdir slice-model-timing]
    exec iverilog -gspecify -o [file join $work tb] [ebtest::path tests cases slice_timing_tb.v] \
        [ebtest::path build verilog ebtaper_slice.v] 2>@1
    set printed [regexp -all -inline -line {^[PN]GATE [01] [0-9.]+$} [exec vvp -n [file join $work tb]]]
    set expected {{D NGATE 0} {D PGATE 0} {D NGATE 1} {D PGATE 1} {OE NGATE 0}}
    set result {}
    foreach line $printed cause $expected {
        lassign $line output level time
        lassign $cause pin wanted edge
        lassign [dict get $delays $pin $output] rise fall
        set delay [expr {$level ? $rise : $fall}]
        lappend result [expr {$output eq $wanted && $level == $edge && abs($time - $delay) <= 0.001}]
    }
    set result
} -result {1 1 1 1 1}

# The power-up deck with the latch forced on must report the full drive
test powerup-enabled "with RESET_B, GATE and OE high the power-up deck reports the drive on" -body {
    set deck [ebtest::slurp [ebtest::path char powerup.sp]]
    set deck [string map {"xlow 0 0 0 0 " "xlow 0 vdd vdd vdd " "xhigh vdd 0 0 0 " "xhigh vdd vdd vdd vdd "} $deck]
    set log [run_deck powerup-enabled [join [lrange [split $deck \n] 1 end] \n]]
    list [expr {[measure $log ngate_low_v] > 3.0}] [expr {[measure $log pgate_high_v] < 0.3}] \
        [expr {[measure $log driver_on_v] > 3.0}]
} -result {1 1 1}

# taper bench
set hand_measures {
    pgate_rise 400e-12 pgate_fall 500e-12 ngate_rise 300e-12 ngate_fall 280e-12
    overlap_d_fall 200e-12 overlap_d_rise 50e-12
    pgate_current_max 3.5e-3 pgate_current_min -2.75e-3
    ngate_current_max 1.25e-3 ngate_current_min -1.5e-3
}
proc hand_text {values} {
    join [lmap {name value} $values {format "%-20s=  %s" $name $value}] \n
}
proc figure_values {text} {
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

test taper-figures-hand "slower edge, error of the mean against the prediction, larger overlap" -body {
    set values [figure_values [::taper::figures [::taper::measures [hand_text $hand_measures]] {pgate 440 ngate 300}]]
    lmap name {pgate_delay_ns pgate_error_pct ngate_delay_ns ngate_error_pct overlap_ps} {dict get $values $name}
} -result {0.5000 2.27 0.3000 3.33 200.0}

test taper-figures-order "edges and overlaps exchanged give the same figures" -body {
    set swapped [dict merge $hand_measures [dict create pgate_rise 500e-12 pgate_fall 400e-12 \
        ngate_rise 280e-12 ngate_fall 300e-12 overlap_d_fall 50e-12 overlap_d_rise 200e-12]]
    set values [figure_values [::taper::figures [::taper::measures [hand_text $swapped]] {pgate 440 ngate 300}]]
    lmap name {pgate_delay_ns pgate_error_pct ngate_delay_ns ngate_error_pct overlap_ps} {dict get $values $name}
} -result {0.5000 2.27 0.3000 3.33 200.0}

test taper-figures-current "peak currents in mA, the falling edge's as a positive figure" -body {
    set values [figure_values [::taper::figures [::taper::measures [hand_text $hand_measures]] {pgate 440 ngate 300}]]
    lmap name {pgate_peak_rise_ma pgate_peak_fall_ma ngate_peak_rise_ma ngate_peak_fall_ma} {dict get $values $name}
} -result {3.500 2.750 1.250 1.500}

test taper-figures-error-sense "a delay above and one below the prediction give the same absolute error" -body {
    set fast [figure_values [::taper::figures [::taper::measures [hand_text $hand_measures]] {pgate 460 ngate 300}]]
    set slow [figure_values [::taper::figures [::taper::measures [hand_text $hand_measures]] {pgate 440 ngate 300}]]
    list [dict get $fast pgate_error_pct] [dict get $slow pgate_error_pct]
} -result {2.17 2.27}

test taper-figures-no-prediction "a missing or zero prediction fails" -body {
    set values [::taper::measures [hand_text $hand_measures]]
    list [catch {::taper::figures $values {pgate 0 ngate 300}}] [catch {::taper::figures $values {ngate 300}}]
} -result {1 1}

test taper-measures-bad "a missing, failed, negative or zero measure fails" -body {
    set results {}
    foreach edit {
        {pgate_fall {}} {ngate_rise failed} {overlap_d_rise -1e-12} {pgate_rise 0} {ngate_fall 3.1e-1x0}
        {pgate_current_min 1e-4} {ngate_current_max -1e-4} {ngate_current_min 0} {pgate_current_max {}}
    } {
        lassign $edit name value
        set values $hand_measures
        if {$value eq ""} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
        lappend results [catch {::taper::measures [hand_text $values]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1}

test taper-predictions-committed "the bench's predictions equal the ones the sizing wrote" -body {
    set bad {}
    foreach corner {typ_3p30V_25C slow_3p00V_25C} {
        set predicted [::taper::predictions $study $committed_sizes $corner]
        foreach output {pgate ngate} {
            set written [dict get $committed_sizes $output predicted $corner ps]
            if {[::sizing::number [dict get $predicted $output]] ne $written} {lappend bad $corner/$output}
        }
    }
    set bad
} -result {}

test taper-deck "the deck drives D from ebtaper_inv_1, holds the latch open and loads both outputs" -body {
    set work [ebtest::workdir taper-deck]
    set deck [::taper::deck typ_3p30V_25C 3.3 header.spice [ebtest::path build cdl ebtaper_slice.cdl] "" \
        $committed_sizes]
    list [regexp -line {^xdrv in d vdd 0 ebtaper_inv_1$} $deck] \
        [regexp -line {^xdut d vdd vdd vdd pgate ngate vdd 0 ebtaper_slice$} $deck] \
        [regexp -line {^vpgate pgate pgate_load 0\ncpgate pgate_load 0 0.42p$} $deck] \
        [regexp -line {^vngate ngate ngate_load 0\ncngate ngate_load 0 0.15p$} $deck] \
        [regexp -line {^vin in 0 pwl\(0 0 3.0n 0 3.1n 3.3 } $deck]
} -result {1 1 1 1 1}

test taper-no-env "the bench fails when signoff's variables are not set" -body {
    lassign [ebtest::run env -u SIGNOFF_CORNER -u SIGNOFF_DIR tclsh [ebtest::path char taper.tcl]] status output
    list $status [string match "taper: SIGNOFF_* is not set" $output]
} -result {1 1}

# A second measure of the overlap from the same run: crossing times of the
# two thresholds, assuming each output crosses once per edge
test taper-overlap-crossings "the overlap integral agrees with the threshold crossings within 3 ps at tt" -body {
    set netlist [spice_netlist [ebtest::workdir slice-taper-netlist]]
    set deck [::taper::deck typ_3p30V_25C 3.3 "" $netlist "" $committed_sizes]
    set deck [regsub -line {^\.include $} $deck {}]
    set deck [regsub -line {^\* Taper bench.*$} $deck {}]
    set lines [list \
        ".meas tran p_off trig at=0 targ v(pgate) val=2.6 rise=1" \
        ".meas tran n_on trig at=0 targ v(ngate) val=0.7 rise=1" \
        ".meas tran p_on trig at=0 targ v(pgate) val=2.6 fall=1" \
        ".meas tran n_off trig at=0 targ v(ngate) val=0.7 fall=1"]
    set deck [string map [list ".end\n" "[join $lines \n]\n.end\n"] $deck]
    set log [run_deck taper-crossings $deck ""]
    set falling [expr {([measure $log p_off] - [measure $log n_on]) * 1e12}]
    set rising [expr {([measure $log n_off] - [measure $log p_on]) * 1e12}]
    list [expr {abs($falling - [measure $log overlap_d_fall] * 1e12) < 3.0}] \
        [expr {abs($rising - [measure $log overlap_d_rise] * 1e12) < 3.0}] \
        [expr {$falling > 0 && $rising > 0}]
} -result {1 1 1}

# A second measure of the peak currents from the same run: the load times
# the steepest slope of its node, rising and falling
test taper-current-slope "the peak load current agrees with C dV/dt of the output within 2% at tt" -body {
    set netlist [spice_netlist [ebtest::workdir slice-taper-current-netlist]]
    set deck [::taper::deck typ_3p30V_25C 3.3 "" $netlist "" $committed_sizes]
    set deck [regsub -line {^\.include $} $deck {}]
    set deck [regsub -line {^\* Taper bench.*$} $deck {}]
    set lines {}
    foreach output {pgate ngate} {
        lappend lines "b${output}_slope ${output}_slope 0 v = ddt(v(${output}_load))" \
            ".meas tran ${output}_slope_max max v(${output}_slope)" \
            ".meas tran ${output}_slope_min min v(${output}_slope)"
    }
    set deck [string map [list ".end\n" "[join $lines \n]\n.end\n"] $deck]
    set log [run_deck taper-current $deck ""]
    set figures [figure_values [::taper::figures [::taper::measures $log] {pgate 440 ngate 300}]]
    set result {}
    foreach output {pgate ngate} {
        set load [expr {[dict get $committed_sizes $output load_pf] * 1e-12}]
        set rise [expr {$load * [measure $log ${output}_slope_max] * 1e3}]
        set fall [expr {-$load * [measure $log ${output}_slope_min] * 1e3}]
        lappend result [expr {abs($rise / [dict get $figures ${output}_peak_rise_ma] - 1) < 0.02}] \
            [expr {abs($fall / [dict get $figures ${output}_peak_fall_ma] - 1) < 0.02}]
    }
    set result
} -result {1 1 1 1}

cleanupTests
