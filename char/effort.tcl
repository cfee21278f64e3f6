#!/usr/bin/env tclsh
# Fan-out study: tau, p_inv, FO4 and the logical effort g and parasitic p of
# each input of INV, NAND2 and NOR2, ours at 3.3 V and the kit's at 1.2 V.
#
# Each gate is measured inside a chain of equal stages at each fan-out h, so
# that its input edge is that of a stage of the same effort, as logical effort
# is calibrated.  The delay is the mean of rise and fall at 50%; a straight
# line through d(h) gives slope and intercept.  The taper drives (ebtaper_inv_2,
# _4, _8) get chains of their own, and one job per corner measures the input
# charge of every drive and of each NAND2 and NOR2 input under a load of four
# copies of its own cell.  A last kind of job measures the gate charge of the
# kit's pad driver devices, the predriver loads.
#
# usage: tclsh char/effort.tcl run OUTDIR RESULTS
#        tclsh char/effort.tcl plot OUTDIR PNGDIR

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval ::effort {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # fan-outs of the gate chains and of the drives' own chains
    variable fanouts {1 2 4 6 8}
    variable drive_fanouts {1 2 4 6 8}

    # study corner: process, supply and temperature of our cells and the kit's
    variable corners {
        typ_3p30V_25C {ebtaper {tt 3.3 25} kit {tt 1.2 25}}
        slow_3p00V_25C {ebtaper {ss 3.0 25} kit {ss 1.08 25}}
    }

    # cell set: model library, netlist, the cell of each gate, and our taper drives
    variable sets {
        ebtaper {
            models cornerMOShv.lib
            netlist {build extracted {$cell.spice}}
            cells {inv ebtaper_inv_1 nand2 ebtaper_nand2_1 nor2 ebtaper_nor2_1 nand3 ebtaper_nand3_1
                a21oi ebtaper_a21oi_1}
            drives {inv_2 ebtaper_inv_2 inv_4 ebtaper_inv_4 inv_8 ebtaper_inv_8}
        }
        kit {
            models cornerMOSlv.lib
            netlist {$kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice}
            cells {inv sg13g2_inv_1 nand2 sg13g2_nand2_1 nor2 sg13g2_nor2_1 nand3 sg13g2_nand3_1
                a21oi sg13g2_a21oi_1}
        }
    }

    # gate: inputs, and the levels of the other inputs that let one through
    variable gates {
        inv {A {}}
        nand2 {A {B vdd} B {A vdd}}
        nor2 {A {B 0} B {A 0}}
        nand3 {A {B vdd C vdd} B {A vdd C vdd} C {A vdd B vdd}}
        a21oi {A1 {A2 vdd B1 0} A2 {A1 vdd B1 0} B1 {A1 0 A2 0}}
    }

    # predriver loads: the kit's clamp cell and its device line
    variable loads {
        pgate {cell sg13g2_Clamp_P15N15D model sg13_hv_pmos}
        ngate {cell sg13g2_Clamp_N15N15D model sg13_hv_nmos}
    }

    # input ramp, 0 to 100%, and the worst fit residual allowed, in % of the
    # point's delay
    variable ramp_ps 150
    variable residual_bound_pct 3.0

    # copies of a cell on its output, and on each of theirs, in the cin job
    variable cin_load 4
}

proc ::effort::kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} {error "effort: PDK_ROOT is not set"}
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

proc ::effort::read_file {file} {
    if {[catch {::jobs::read_file $file} text]} {error "effort: $text"}
    return $text
}

proc ::effort::netlist_file {set cell} {
    variable sets
    variable root
    set kit [kit_root]
    set parts [subst [dict get $sets $set netlist]]
    if {[lindex $parts 0] eq "build"} {
        return [file join $root {*}$parts]
    }
    return [file join {*}$parts]
}

# Port order of a subcircuit in a netlist file
proc ::effort::ports {file cell} {
    set ports [::jobs::ports [read_file $file] $cell]
    if {![llength $ports]} {error "effort: no subcircuit $cell in $file"}
    return $ports
}

# A taper drive of our set, as against a gate
proc ::effort::is_drive {gate} {
    variable sets
    return [dict exists [dict get $sets ebtaper drives] $gate]
}

proc ::effort::cell_of {set gate} {
    variable sets
    if {[is_drive $gate]} {return [dict get $sets $set drives $gate]}
    return [dict get $sets $set cells $gate]
}

# Inputs of a gate, a drive's being the inverter's
proc ::effort::inputs_of {gate} {
    variable gates
    if {[is_drive $gate]} {return [dict get $gates inv]}
    return [dict get $gates $gate]
}

proc ::effort::fanouts_of {gate} {
    variable fanouts
    variable drive_fanouts
    return [expr {[is_drive $gate] ? $drive_fanouts : $fanouts}]
}

# Devices of a subcircuit in a netlist file
proc ::effort::devices {file cell} {
    set inside 0
    set count 0
    foreach line [split [read_file $file] \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {set inside 1; continue}
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} {return $count}
        if {[regexp -nocase {^[mx]\S*\s.*\msg13_(lv|hv)_[np]mos\M} $line]} {incr count}
    }
    error "effort: no subcircuit $cell in $file"
}

proc ::effort::measure {edge input h} {
    return [string tolower "${edge}_${input}_$h"]
}

# One instance line of cell with its input pin on node in
proc ::effort::instance {name cell order input in out others} {
    set pins [dict create $input $in {*}$others Y $out VDD vdd VSS 0]
    set nodes {}
    foreach port $order {
        if {![dict exists $pins $port]} {
            error "effort: no node for port $port of $cell"
        }
        lappend nodes [dict get $pins $port]
    }
    return "$name $nodes $cell"
}

# One chain of equal stages for input and fan-out h: the ramp drives two
# shaping stages and then the gate under test, every stage drives h inputs,
# and every side load drives h inputs of its own, so that each load carries
# the Miller charge of a real fan-out.
proc ::effort::chain {cell order input others h k} {
    set lines {}
    set node in$k
    foreach stage {s1 s2 u} {
        set out ${stage}_$k
        lappend lines [instance x$out $cell $order $input $node $out $others]
        set sides [expr {$stage eq "u" ? $h : $h - 1}]
        for {set j 1} {$j <= $sides} {incr j} {
            set side ${stage}_${k}_$j
            lappend lines [instance xl$side $cell $order $input $out l$side $others]
            for {set m 1} {$m <= $h} {incr m} {
                lappend lines [instance xm${side}_$m $cell $order $input l$side m${side}_$m $others]
            }
        }
        set last $node
        set node $out
    }
    return [list $lines $last $node]
}

proc ::effort::gate_deck {set gate corner h} {
    variable sets
    variable corners
    variable ramp_ps
    lassign [dict get $corners $corner $set] process vdd temp
    set cell [cell_of $set $gate]
    set file [netlist_file $set $cell]
    set order [ports $file $cell]
    set half [expr {$vdd / 2.0}]

    # KLU: the AOI21's chain at h = 8 took 3 min against 5 without it, with
    # the same delays to seven digits
    set lines [list "* Fan-out study: $cell at $corner ($process, $vdd V, $temp C), h = $h" \
        ".lib [dict get $sets $set models] mos_$process" ".include $file" \
        ".temp $temp" ".options method=gear num_threads=1 klu" \
        "vdd vdd 0 $vdd"]
    set k 0
    dict for {input others} [inputs_of $gate] {
        incr k
        lappend lines "vin$k in$k 0 pulse(0 $vdd 0.2n ${ramp_ps}p ${ramp_ps}p 2.3n 5n)"
        lassign [chain $cell $order $input $others $h $k] chain a y
        lappend lines {*}$chain
        lappend lines ".meas tran [measure rise $input $h] trig v($a) val=$half fall=1 targ v($y) val=$half rise=1"
        lappend lines ".meas tran [measure fall $input $h] trig v($a) val=$half rise=1 targ v($y) val=$half fall=1"
    }
    lappend lines ".tran 1p 5n 0 5p" ".end"
    return [join $lines \n]
}

# Entries of the cin job, name -> {cell input others}: ebtaper_inv_1, the
# drives, and each input of our NAND2 and NOR2 with the other one let through
proc ::effort::cin_cells {} {
    variable sets
    variable gates
    set entries [list inv_1 [list [dict get $sets ebtaper cells inv] A {}]]
    dict for {drive cell} [dict get $sets ebtaper drives] {
        dict set entries $drive [list $cell A {}]
    }
    dict for {gate inputs} $gates {
        if {$gate eq "inv"} continue
        dict for {input others} $inputs {
            dict set entries ${gate}_$input [list [dict get $sets ebtaper cells $gate] $input $others]
        }
    }
    return $entries
}

# The cells that the cin job includes, once each
proc ::effort::cin_cell_names {} {
    return [lsort -unique [lmap entry [dict values [cin_cells]] {lindex $entry 0}]]
}

proc ::effort::cin_measures {} {
    set names {}
    foreach entry [dict keys [cin_cells]] {
        lappend names q_rise_$entry q_fall_$entry
    }
    return $names
}

# Input charge of each entry on both edges of its own source.  The output
# carries cin_load copies of the cell, driven on the same input, and each of
# them cin_load more, so the gate-drain charge is that of a stage in a chain;
# each window ends long after the last copy has settled.
proc ::effort::cin_deck {corner} {
    variable corners
    variable ramp_ps
    variable cin_load
    lassign [dict get $corners $corner ebtaper] process vdd temp
    set lines [list "* Input charge at $corner ($process, $vdd V, $temp C)" \
        ".lib cornerMOShv.lib mos_$process"]
    foreach cell [cin_cell_names] {
        lappend lines ".include [netlist_file ebtaper $cell]"
    }
    lappend lines ".temp $temp" ".options method=gear num_threads=1 klu" "vdd vdd 0 $vdd"

    dict for {name entry} [cin_cells] {
        lassign $entry cell input others
        set order [ports [netlist_file ebtaper $cell] $cell]
        lappend lines "vin_$name a_$name 0 pulse(0 $vdd 0.2n ${ramp_ps}p ${ramp_ps}p 2.3n 5n)"
        lappend lines [instance xu_$name $cell $order $input a_$name y_$name $others]
        for {set j 1} {$j <= $cin_load} {incr j} {
            set load l_${name}_$j
            lappend lines [instance x$load $cell $order $input y_$name $load $others]
            for {set m 1} {$m <= $cin_load} {incr m} {
                lappend lines [instance xm_${name}_${j}_$m $cell $order $input $load m_${name}_${j}_$m $others]
            }
        }
        lappend lines ".meas tran q_rise_$name integ i(vin_$name) from=0.1n to=2.5n"
        lappend lines ".meas tran q_fall_$name integ i(vin_$name) from=2.6n to=5n"
    }
    lappend lines ".tran 1p 5n 0 5p" ".end"
    return [join $lines \n]
}

# Device line of a clamp cell in the kit's io CDL, as {w l ng}
proc ::effort::clamp_device {cell model} {
    set file [file join [kit_root] libs.ref sg13g2_io cdl sg13g2_io.cdl]
    set inside 0
    foreach line [split [read_file $file] \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.SUBCKT\\s+$cell\\M" $line]} {set inside 1; continue}
        if {!$inside} continue
        if {[regexp -nocase {^\.ENDS} $line]} break
        if {[lsearch -exact $line $model] < 0} continue
        set values {}
        foreach key {w l ng} {
            if {![regexp -nocase "\\m$key=(\\S+)" $line -> value]} {
                error "effort: no $key on the $model line of $cell in $file"
            }
            dict set values $key $value
        }
        return [list [dict get $values w] [dict get $values l] [dict get $values ng]]
    }
    error "effort: no $model device in $cell in $file"
}

# Gate charge over the swing of each pad driver device, gate ramped from 0 to
# vdd while the pad sits at mid-rail
proc ::effort::load_deck {corner} {
    variable loads
    variable corners
    lassign [dict get $corners $corner ebtaper] process vdd temp
    set lines [list "* Predriver loads at $corner ($process, $vdd V, $temp C)" \
        ".lib cornerMOShv.lib mos_$process" ".temp $temp" \
        ".options method=gear num_threads=1" \
        "vdd vdd 0 $vdd" "vpad pad 0 [expr {$vdd / 2.0}]"]
    dict for {name load} $loads {
        lassign [clamp_device [dict get $load cell] [dict get $load model]] w l ng
        set supply [expr {[dict get $load model] eq "sg13_hv_pmos" ? "vdd" : "0"}]
        lappend lines "vg_$name s_$name 0 pwl(0 0 1u 0 9u $vdd 10u $vdd)"
        lappend lines "vi_$name s_$name g_$name 0"
        lappend lines "x_$name pad g_$name $supply $supply [dict get $load model] w=$w l=$l ng=$ng m=1"
        lappend lines ".meas tran q_$name integ i(vi_$name) from=1u to=9u"
    }
    lappend lines ".tran 10n 10u" ".end"
    return [join $lines \n]
}

# Numbers printed by .meas, as a dict; each must be there and a number
proc ::effort::parse {text names} {
    return [::jobs::measures $text $names effort]
}

# Least-squares line through {x y} points: {slope intercept worst_residual_pct}
proc ::effort::fit {points} {
    set n [llength $points]
    if {$n < 3} {error "effort: a fit needs at least 3 points, not $n"}
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} {error "effort: the points of a fit share one x"}
    set slope [expr {($n * $sxy - $sx * $sy) / $den}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set residual [expr {abs($y - ($slope * $x + $intercept)) / abs($y) * 100.0}]
        if {$residual > $worst} {set worst $residual}
    }
    return [list $slope $intercept $worst]
}

# Mean delay against fan-out of one input, from the measures of a gate job
proc ::effort::points {values input {hs ""}} {
    variable fanouts
    if {$hs eq ""} {set hs $fanouts}
    set points {}
    foreach h $hs {
        set rise [dict get $values [measure rise $input $h]]
        set fall [dict get $values [measure fall $input $h]]
        if {$rise <= 0 || $fall <= 0} {
            error "effort: delay of input $input at h = $h is not positive"
        }
        lappend points [list $h [expr {($rise + $fall) / 2.0}]]
    }
    return $points
}

proc ::effort::gate_measures {gate} {
    set names {}
    foreach input [dict keys [inputs_of $gate]] {
        foreach h [fanouts_of $gate] {
            lappend names [measure rise $input $h] [measure fall $input $h]
        }
    }
    return $names
}

# g and p of a line through d(h) in units of tau, and its worst residual
proc ::effort::line_figures {points tau} {
    lassign [fit $points] slope intercept residual
    return [list [round [expr {$slope / $tau}]] [round [expr {$intercept / $tau}]] $residual]
}

proc ::effort::check_residual {worst} {
    variable residual_bound_pct
    if {$worst > $residual_bound_pct} {
        error "effort: a fit misses a point by [format %.2f $worst]%, more than $residual_bound_pct%"
    }
}

# Figures of one cell set at one corner from its three gate jobs' measures:
# values is a dict gate -> measures
proc ::effort::block {values} {
    variable gates
    lassign [fit [points [dict get $values inv] A]] slope intercept worst
    if {$slope <= 0} {error "effort: the inverter's delay does not grow with load"}
    set tau $slope
    set figures [dict create tau [ps $tau] p_inv [round [expr {$intercept / $tau}]]]
    set fo4_rise [dict get $values inv [measure rise A 4]]
    set fo4_fall [dict get $values inv [measure fall A 4]]
    dict set figures fo4 [ps [expr {($fo4_rise + $fo4_fall) / 2.0}]]
    dict set figures fo4_rise [ps $fo4_rise]
    dict set figures fo4_fall [ps $fo4_fall]

    set table {}
    foreach gate [dict keys $values] {
        foreach input [dict keys [dict get $gates $gate]] {
            lassign [line_figures [points [dict get $values $gate] $input] $tau] g p residual
            if {$residual > $worst} {set worst $residual}
            dict set table $gate $input [list g $g p $p]
        }
    }
    check_residual $worst
    dict set figures residual_pct [format %.2f $worst]
    dict set figures gates $table
    return $figures
}

# Input capacitance in fF of each entry of the cin job, the mean of the
# charge drawn on the rising edge and returned on the falling one over the swing
proc ::effort::cin_figures {values vdd} {
    set figures {}
    foreach entry [dict keys [cin_cells]] {
        set rise [expr {-[dict get $values q_rise_$entry]}]
        set fall [dict get $values q_fall_$entry]
        if {$rise <= 0 || $fall <= 0} {
            error "effort: input charge of $entry is not drawn and returned"
        }
        dict set figures $entry [expr {($rise + $fall) / 2.0 / $vdd * 1e15}]
    }
    return $figures
}

# Figures of the drives at one corner: cin against ebtaper_inv_1's and in fF,
# and g and p in units of ebtaper_inv_1's tau from each drive's chain; and
# the cin of each gate input against inv_1's.  charges are the cin job's
# measures, chains a dict drive -> measures.  Returns {cin_ff CIN drives
# TABLE inputs {gate {input CIN ...} ...} residual_pct WORST}, CIN being
# inv_1's.
proc ::effort::drive_block {charges chains tau vdd} {
    variable gates
    set cins [cin_figures $charges $vdd]
    set unit [dict get $cins inv_1]
    set table {}
    set worst 0.0
    dict for {drive measures} $chains {
        set points [points $measures A [fanouts_of $drive]]
        lassign [line_figures $points $tau] g p residual
        if {$residual > $worst} {set worst $residual}
        set cin [dict get $cins $drive]
        dict set table $drive [list cin [round [expr {$cin / $unit}]] cin_ff [round $cin] g $g p $p]
    }
    check_residual $worst
    set inputs [dict create inv [dict create A 1]]
    dict for {gate pins} $gates {
        if {$gate eq "inv"} continue
        foreach input [dict keys $pins] {
            dict set inputs $gate $input [round [expr {[dict get $cins ${gate}_$input] / $unit}]]
        }
    }
    return [list cin_ff [round $unit] drives $table inputs $inputs residual_pct $worst]
}

proc ::effort::round {value} {
    return [format %.4g $value]
}

proc ::effort::ps {seconds} {
    return [format %.4g [expr {$seconds * 1e12}]]
}

# Predriver loads in pF from the gate charges
proc ::effort::load_figures {values vdd} {
    variable loads
    set figures {}
    foreach name [dict keys $loads] {
        set charge [dict get $values q_$name]
        if {$charge <= 0} {error "effort: gate charge of $name is not positive"}
        dict set figures ${name}_pf [round [expr {$charge / $vdd * 1e12}]]
    }
    return $figures
}

# Every job of the study: {kind set gate corner h}, the largest decks first.
# ::jobs::run waits on the oldest running job, so a large deck late in the
# list holds idle cores; the size is the count of devices in the deck.
proc ::effort::jobs {{only ""}} {
    set sized {}
    foreach job [job_list $only] {
        lappend sized [list [size $job] $job]
    }
    return [lmap pair [lsort -integer -decreasing -index 0 $sized] {lindex $pair 1}]
}

# Devices in the deck of a job
proc ::effort::size {job} {
    variable loads
    lassign $job kind set gate corner h
    switch -- $kind {
        gate {
            set cell [cell_of $set $gate]
            set instances [regexp -all -line {^x} [gate_deck $set $gate $corner $h]]
            return [expr {$instances * [devices [netlist_file $set $cell] $cell]}]
        }
        cin {
            set deck [cin_deck $corner]
            set count 0
            foreach cell [cin_cell_names] {
                set instances [regexp -all -line " $cell\$" $deck]
                incr count [expr {$instances * [devices [netlist_file ebtaper $cell] $cell]}]
            }
            return $count
        }
        load {return [dict size $loads]}
    }
}

# What a run measures, as a dict set -> gates: every gate of every set when
# only is empty, else each item of only, a set (all its gates) or SET/GATE.
# The inverter sets tau, so a set's gates always include inv.
proc ::effort::scope {only} {
    variable sets
    variable gates
    if {$only eq ""} {set only [dict keys $sets]}
    set scope {}
    foreach item $only {
        lassign [split $item /] set gate
        if {![dict exists $sets $set]} {error "effort: no cell set $set"}
        if {$gate eq ""} {
            dict set scope $set [dict keys $gates]
            continue
        }
        if {![dict exists $gates $gate]} {error "effort: no gate $gate"}
        if {![dict exists $scope $set]} {dict set scope $set {}}
        if {$gate ni [dict get $scope $set]} {dict lappend scope $set $gate}
    }
    dict for {set list} $scope {
        if {"inv" ni $list} {error "effort: a run of the $set set needs its inv for tau"}
    }
    return $scope
}

# Every job of the study, or of the scope that only names, in no particular
# order; the drives, cin and load jobs come with the ebtaper set
proc ::effort::job_list {{only ""}} {
    variable corners
    variable sets
    variable fanouts
    variable drive_fanouts
    set jobs {}
    set scope [scope $only]
    set run [dict keys $scope]
    foreach corner [dict keys $corners] {
        foreach set $run {
            foreach gate [dict get $scope $set] {
                foreach h $fanouts {
                    lappend jobs [list gate $set $gate $corner $h]
                }
            }
        }
        if {"ebtaper" ni $run} continue
        foreach drive [dict keys [dict get $sets ebtaper drives]] {
            foreach h $drive_fanouts {
                lappend jobs [list gate ebtaper $drive $corner $h]
            }
        }
        lappend jobs [list cin ebtaper cin $corner {}]
        lappend jobs [list load ebtaper loads $corner {}]
    }
    return $jobs
}

proc ::effort::job_dir {outdir job} {
    lassign $job kind set gate corner h
    return [file join $outdir $set-$gate $corner {*}[expr {$h eq "" ? "" : "h$h"}]]
}

# Measure lines of one gate of a set at a corner, from its jobs at every h
proc ::effort::gate_log {outdir set gate corner} {
    set text ""
    foreach h [fanouts_of $gate] {
        append text [read_file [file join [job_dir $outdir [list gate $set $gate $corner $h]] study.log]]
    }
    return $text
}

# Write every deck, or those of the scope that only names, run ngspice on each,
# at most cores at a time, and return the results dict
proc ::effort::run {outdir {cores ""} {only ""}} {
    set dirs {}
    foreach job [jobs $only] {
        lassign $job kind set gate corner h
        set dir [job_dir $outdir $job]
        file delete -force $dir
        file mkdir $dir
        switch -- $kind {
            gate {set deck [gate_deck $set $gate $corner $h]}
            cin {set deck [cin_deck $corner]}
            load {set deck [load_deck $corner]}
        }
        set fd [open [file join $dir study.sp] w]
        puts $fd $deck
        close $fd
        lappend dirs $dir
    }
    if {[catch {::jobs::run $dirs study.sp study.log $cores} message]} {
        error "effort: $message"
    }
    return [collect $outdir $only]
}

proc ::effort::collect {outdir {only ""}} {
    variable corners
    variable sets
    variable gates
    set results {}
    set scope [scope $only]
    set run [dict keys $scope]
    foreach corner [dict keys $corners] {
        foreach set $run {
            set values {}
            foreach gate [dict get $scope $set] {
                dict set values $gate [parse [gate_log $outdir $set $gate $corner] \
                    [gate_measures $gate]]
            }
            lassign [dict get $corners $corner $set] process vdd temp
            set figures [dict merge [dict create process $process vdd $vdd temp $temp] \
                [block $values]]
            if {[dict exists $sets $set drives]} {
                set tau [lindex [fit [points [dict get $values inv] A]] 0]
                set drives [drive_block [drive_charges $outdir $corner] \
                    [drive_chains $outdir $corner] $tau $vdd]
                set worst [expr {max([dict get $figures residual_pct], [dict get $drives residual_pct])}]
                dict set figures residual_pct [format %.2f $worst]
                dict set figures cin_ff [dict get $drives cin_ff]
                dict for {gate pins} [dict get $drives inputs] {
                    dict for {input cin} $pins {
                        dict set figures gates $gate $input cin $cin
                    }
                }
                dict set figures drives [dict get $drives drives]
            }
            dict set results $corner $set $figures
        }
        if {"ebtaper" ni $run} continue
        set log [file join [job_dir $outdir [list load ebtaper loads $corner {}]] study.log]
        set vdd [lindex [dict get $corners $corner ebtaper] 1]
        dict set results $corner loads [load_figures \
            [parse [read_file $log] {q_pgate q_ngate}] $vdd]
    }
    return $results
}

# Measures of the cin job at a corner
proc ::effort::drive_charges {outdir corner} {
    set log [file join [job_dir $outdir [list cin ebtaper cin $corner {}]] study.log]
    return [parse [read_file $log] [cin_measures]]
}

# Measures of each drive's chains at a corner, as a dict drive -> measures
proc ::effort::drive_chains {outdir corner} {
    variable sets
    set chains {}
    foreach drive [dict keys [dict get $sets ebtaper drives]] {
        dict set chains $drive [parse [gate_log $outdir ebtaper $drive $corner] \
            [gate_measures $drive]]
    }
    return $chains
}

# The results file: a header, then one corner a block
proc ::effort::format_results {results} {
    set lines [list "# Fan-out study figures (tau, fo4 in ps, cin_ff in fF, cin in units of" \
        "# ebtaper_inv_1's, loads in pF), written by char/effort.tcl through make sizes;" \
        "# do not edit"]
    dict for {corner blocks} $results {
        lappend lines "$corner \{"
        dict for {name figures} $blocks {
            if {$name eq "loads"} {
                lappend lines "    loads \{$figures\}"
                continue
            }
            lappend lines "    $name \{"
            dict for {key value} $figures {
                if {$key ni {gates drives}} {lappend lines "        $key $value"}
            }
            foreach key {gates drives} {
                if {![dict exists $figures $key]} continue
                lappend lines "        $key \{"
                dict for {name entry} [dict get $figures $key] {
                    lappend lines "            $name \{$entry\}"
                }
                lappend lines "        \}"
            }
            lappend lines "    \}"
        }
        lappend lines "\}"
    }
    return [join $lines \n]
}

proc ::effort::read_results {file} {
    set body {}
    foreach line [split [read_file $file] \n] {
        if {![string match "#*" [string trimleft $line]]} {append body $line \n}
    }
    if {[catch {dict size $body}]} {error "effort: $file is not a dict of corners"}
    return $body
}

# Every number of committed that moved by more than percent in fresh, or is
# missing there; returns a list of findings, empty when nothing moved
proc ::effort::compare {committed fresh percent} {
    set findings {}
    foreach path [leaves $fresh] {
        if {![dict exists $committed {*}$path]} {
            lappend findings "[join $path /] is not in the committed figures"
        }
    }
    foreach path [leaves $committed] {
        set old [dict get $committed {*}$path]
        if {![string is double -strict $old]} continue
        if {![dict exists $fresh {*}$path]} {
            lappend findings "[join $path /] is missing"
            continue
        }
        set new [dict get $fresh {*}$path]
        if {![::jobs::finite $new]} {
            lappend findings "[join $path /] is '$new'"
        } elseif {$old == 0 ? $new != 0 : abs($new - $old) > $percent / 100.0 * abs($old)} {
            lappend findings "[join $path /] moved from $old to $new"
        }
    }
    return $findings
}

# Paths of every leaf of a nested dict whose keys are words
proc ::effort::leaves {tree {prefix {}}} {
    set paths {}
    dict for {key value} $tree {
        if {[llength $value] > 1 && [llength $value] % 2 == 0 && ![catch {dict size $value}]} {
            lappend paths {*}[leaves $value [concat $prefix [list $key]]]
        } else {
            lappend paths [concat $prefix [list $key]]
        }
    }
    return $paths
}

# Fitted line of a plot in ps against h, as a gnuplot expression
proc ::effort::plot_line {slope intercept} {
    return [format "%.6g*x+%.6g" [expr {$slope * 1e12}] [expr {$intercept * 1e12}]]
}

# Data and gnuplot script of one cell set at one corner from its gate
# measures (dict gate -> measures): {data script}
proc ::effort::plot_script {values data png title} {
    variable gates
    set series {}
    dict for {gate inputs} $gates {
        foreach input [dict keys $inputs] {
            lappend series "$gate $input" [points [dict get $values $gate] $input]
        }
    }
    return [plot_series $series $data $png $title]
}

# Data and gnuplot script of the inverter and the drives at one corner
proc ::effort::drive_plot_script {values chains data png title} {
    set series [list inv_1 [points [dict get $values inv] A]]
    dict for {drive measures} $chains {
        lappend series $drive [points $measures A [fanouts_of $drive]]
    }
    return [plot_series $series $data $png $title]
}

# Points and fitted line of each series, a list of title and points
proc ::effort::plot_series {series data png title} {
    set text ""
    set plots {}
    set index 0
    foreach {name points} $series {
        lassign [fit $points] slope intercept
        append text "# $name\n"
        foreach point $points {
            lassign $point h d
            append text [format "%g %.4f\n" $h [expr {$d * 1e12}]]
        }
        append text "\n\n"
        lappend plots "'$data' index $index with points pt [expr {$index + 5}] lc $index title '$name'"
        lappend plots "[plot_line $slope $intercept] with lines lc $index notitle"
        incr index
    }
    set script [join [list \
        "set terminal pngcairo size 480,360 font ',9'" \
        "set termoption noenhanced" \
        "set output '$png'" \
        "set title '$title'" \
        "set xlabel 'fan-out h'" "set ylabel 'delay (ps)'" \
        "set key left top" "set xrange \[0:9\]" "set yrange \[0:*\]" \
        "plot [join $plots {, }]"] \n]
    return [list $text $script]
}

proc ::effort::draw {data text script} {
    set fd [open $data w]
    puts -nonewline $fd $text
    close $fd
    exec gnuplot << $script
}

# One PNG per corner and cell set, and one of our drives per corner
proc ::effort::plot {outdir pngdir} {
    variable corners
    variable sets
    variable gates
    file mkdir $pngdir
    foreach corner [dict keys $corners] {
        foreach set [dict keys $sets] {
            set values {}
            foreach gate [dict keys $gates] {
                dict set values $gate [parse [gate_log $outdir $set $gate $corner] \
                    [gate_measures $gate]]
            }
            lassign [dict get $corners $corner $set] process vdd
            set data [file join $outdir plot-$set-$corner.dat]
            set png [file join $pngdir fit_${set}_$corner.png]
            draw $data {*}[plot_script $values $data $png "$set INV, NAND2, NOR2, NAND3, AOI21 at $process, $vdd V"]
            if {![dict exists $sets $set drives]} continue

            set data [file join $outdir plot-drives-$corner.dat]
            set png [file join $pngdir fit_drives_$corner.png]
            draw $data {*}[drive_plot_script $values [drive_chains $outdir $corner] $data $png \
                "$set INV X1 to X8 at $process, $vdd V"]
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "effort.tcl"} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            run {
                lassign [lrange $argv 1 end] outdir out
                if {$out eq ""} {error "usage: tclsh char/effort.tcl run OUTDIR RESULTS"}
                set results [::effort::run [file normalize $outdir]]
                set fd [open $out w]
                puts $fd [::effort::format_results $results]
                close $fd
            }
            plot {
                lassign [lrange $argv 1 end] outdir pngdir
                if {$pngdir eq ""} {error "usage: tclsh char/effort.tcl plot OUTDIR PNGDIR"}
                ::effort::plot [file normalize $outdir] $pngdir
            }
            default {
                error "usage: tclsh char/effort.tcl run OUTDIR RESULTS | plot OUTDIR PNGDIR"
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
