#!/usr/bin/env tclsh
# Second simulation of a few figures of the typical Liberty.
#
# The plain decks beside this script measure, on the extracted netlists, a
# delay and a slew pair at edge entries of the tables, one input capacitance,
# one leakage state, the switching energy of one arc and the energy of the
# latch's GATE edges that move no output.  This script takes
# each point from the Liberty, writes it into point.sp, runs the decks in
# their own folders and compares every figure within its tolerance.
#
# usage: tclsh char/checks/compare.tcl LIB OUTDIR

source [file join [file dirname [file normalize [info script]]] .. liberty_reader.tcl]

namespace eval ::checks {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable decks [file normalize [file dirname [info script]]]

    # corner: model section, supply, temperature
    variable corner {typ_3p30V_25C mos_tt 3.3 25}
    variable cells {ebtaper_inv_1 ebtaper_nand2_1 ebtaper_nor2_1 ebtaper_dlhrq_1}

    # the hidden-power entry: its slew index and the load on Q, pF
    variable hidden_position 1
    variable hidden_load 0.012

    # input ramp of the capacitance deck, ns
    variable capacitance_slew 0.1

    # measures each deck must print
    variable printed {
        timing_nand2 {fall_delay fall_slew rise_delay rise_slew input_slew low_level high_level}
        timing_inv {fall_delay fall_slew rise_delay rise_slew input_slew low_level high_level}
        capacitance_inv {rise_charge fall_charge low_level high_level}
        leakage_nand2 {supply_current output_level}
        energy_nor2 {fall_charge rise_charge high_current low_current low_level high_level}
        hidden_latch {rise_charge fall_charge static_current input_slew q_level q_peak}
    }
}

# Liberty entries

# Slew, load and value of one entry of an arc's table; positions as for lindex
proc ::checks::entry {library cell output input type slew_position load_position} {
    set where "$cell $input->$output $type"
    set table [lindex [tables $library $cell $output $input $type] 0]
    if {$table eq ""} {
        error "checks: the Liberty has no $where table"
    }
    if {[catch {::libreader::table $library $table} data]} {
        error "checks: $where: $data"
    }
    if {[dict get $data variables] ne {input_net_transition total_output_net_capacitance}
            && [dict get $data variables] ne {input_transition_time total_output_net_capacitance}} {
        error "checks: $where has axes [dict get $data variables]"
    }
    lassign [dict get $data indexes] slews loads
    set slew [lindex $slews $slew_position]
    set load [lindex $loads $load_position]
    set value [lindex [dict get $data rows] $slew_position $load_position]
    if {$slew eq "" || $load eq "" || $value eq ""} {
        error "checks: $where has no entry at $slew_position, $load_position"
    }
    return [list $slew $load $value]
}

proc ::checks::tables {library cell_name output input type} {
    set group [expr {$type in {rise_power fall_power} ? "internal_power" : "timing"}]
    set found {}
    foreach cell [::libreader::named $library cell $cell_name] {
        foreach pin [::libreader::pin_groups $cell $output] {
            foreach arc [::libreader::related $pin $group $input] {
                lappend found {*}[::libreader::groups $arc $type]
            }
        }
    }
    return $found
}

# Slew and value of an entry of an input pin's internal power, of the group
# without a related pin
proc ::checks::hidden_entry {library cell_name pin_name type position} {
    set where "$cell_name $pin_name hidden $type"
    foreach cell [::libreader::named $library cell $cell_name] {
        foreach pin [::libreader::pin_groups $cell $pin_name] {
            foreach power [::libreader::groups $pin internal_power] {
                if {[llength [::libreader::attributes $power related_pin]]} continue
                set table [lindex [::libreader::groups $power $type] 0]
                if {$table eq ""} continue
                if {[catch {::libreader::table $library $table} data]} {
                    error "checks: $where: $data"
                }
                if {[dict get $data variables] ne {input_transition_time}} {
                    error "checks: $where has axes [dict get $data variables]"
                }
                set slew [lindex [dict get $data indexes] 0 $position]
                set value [lindex [dict get $data rows] 0 $position]
                if {$slew eq "" || $value eq ""} {
                    error "checks: $where has no entry at $position"
                }
                return [list $slew $value]
            }
        }
    }
    error "checks: the Liberty has no $where table"
}

proc ::checks::capacitance {library cell_name input} {
    foreach cell [::libreader::named $library cell $cell_name] {
        foreach pin [::libreader::pin_groups $cell $input] {
            set value [lindex [::libreader::attributes $pin capacitance] end]
            if {[::libreader::number $value]} {return $value}
        }
    }
    error "checks: the Liberty has no capacitance of $cell_name $input"
}

proc ::checks::leakage {library cell_name when} {
    foreach cell [::libreader::named $library cell $cell_name] {
        set inputs [::libreader::inputs $cell]
        set wanted [::libreader::state_key [::libreader::state $when $inputs] $inputs]
        foreach group [::libreader::groups $cell leakage_power] {
            set condition [lindex [::libreader::attributes $group when] end]
            if {[catch {::libreader::state $condition $inputs} assignment]} continue
            if {[::libreader::state_key $assignment $inputs] ne $wanted} continue
            set value [lindex [::libreader::attributes $group value] end]
            if {[::libreader::number $value]} {return $value}
        }
    }
    error "checks: the Liberty has no leakage_power of $cell_name for $when"
}

# The figures to compare, each a dict with the deck that measures it, its
# point, its Liberty value and unit, and its tolerance
proc ::checks::figures {library} {
    variable capacitance_slew
    set figures {}

    foreach {type kind edge} {cell_fall delay fall cell_rise delay rise} {
        lassign [entry $library ebtaper_nand2_1 Y A $type 0 end] slew load value
        lappend figures [dict create name "ebtaper_nand2_1 A->Y $type" deck timing_nand2 \
            kind $kind edge $edge slew $slew load $load liberty $value unit ns tolerance 0.05]
    }
    foreach {type kind edge} {rise_transition slew rise fall_transition slew fall} {
        lassign [entry $library ebtaper_inv_1 Y A $type end 0] slew load value
        lappend figures [dict create name "ebtaper_inv_1 A->Y $type" deck timing_inv \
            kind $kind edge $edge slew $slew load $load liberty $value unit ns tolerance 0.05]
    }

    lappend figures [dict create name "ebtaper_inv_1 A capacitance" deck capacitance_inv \
        kind capacitance slew $capacitance_slew load 0 \
        liberty [capacitance $library ebtaper_inv_1 A] unit pF tolerance 0.10]

    lappend figures [dict create name "ebtaper_nand2_1 leakage A&!B" deck leakage_nand2 \
        kind leakage slew $capacitance_slew load 0 \
        liberty [leakage $library ebtaper_nand2_1 A&!B] unit pW tolerance 0.10]

    lassign [entry $library ebtaper_nor2_1 Y A rise_power 3 3] slew load rise
    lassign [entry $library ebtaper_nor2_1 Y A fall_power 3 3] fall_slew fall_load fall
    if {$fall_slew != $slew || $fall_load != $load} {
        error "checks: rise_power and fall_power of ebtaper_nor2_1 A->Y differ in their index"
    }
    lappend figures [dict create name "ebtaper_nor2_1 A->Y rise_power+fall_power" deck energy_nor2 \
        kind energy slew $slew load $load liberty [expr {$rise + $fall}] unit pJ tolerance 0.10]

    variable hidden_position
    variable hidden_load
    foreach edge {rise fall} {
        lassign [hidden_entry $library ebtaper_dlhrq_1 GATE ${edge}_power $hidden_position] slew value
        lappend figures [dict create name "ebtaper_dlhrq_1 GATE hidden ${edge}_power" deck hidden_latch \
            kind hidden edge $edge slew $slew load $hidden_load liberty $value unit pJ tolerance 0.10]
    }
    return $figures
}

# Second simulation

# Slew and load of a deck, which all its figures must share
proc ::checks::point {figures deck} {
    set point {}
    foreach figure $figures {
        if {[dict get $figure deck] ne $deck} continue
        set here [list [dict get $figure slew] [dict get $figure load]]
        if {$point eq ""} {
            set point $here
        } elseif {[lindex $point 0] != [lindex $here 0] || [lindex $point 1] != [lindex $here 1]} {
            error "checks: the figures of $deck are at different points"
        }
    }
    return $point
}

# Edge times in seconds from a slew in ns and a load in pF; the settling time
# allows for about ten time constants of a 5 kohm driver.
proc ::checks::schedule {slew load} {
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set settle [expr {2e-9 + 2 * $ramp + 5e4 * $load * 1e-12}]
    set first 1e-9
    set second [expr {$first + $ramp + $settle}]
    set third [expr {$second + $ramp + $settle}]
    return [dict create ramp $ramp first $first second $second third $third stop [expr {$third + 1e-9}]]
}

proc ::checks::point_deck {deck slew load} {
    variable root
    variable corner
    variable cells
    lassign $corner name section vdd temperature
    set lines [list "* $name point of $deck, written by char/checks/compare.tcl" \
        ".lib cornerMOShv.lib $section"]
    foreach cell $cells {
        set netlist [file join $root build extracted $cell.spice]
        if {![file exists $netlist]} {
            error "checks: $netlist is missing; run signoff extract first"
        }
        lappend lines ".include $netlist"
    }
    lappend lines ".temp $temperature"
    set times [schedule $slew $load]
    lappend lines [format ".param vdd=%s slew=%.6e load=%.6e" $vdd [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
    lappend lines [format ".param ramp=%.6e first=%.6e second=%.6e third=%.6e stop=%.6e" \
        {*}[dict values $times]]
    return [join $lines \n]
}

# name = value lines of one deck's ngspice output as a dict
proc ::checks::measures {deck text} {
    variable printed
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set result {}
    foreach name [dict get $printed $deck] {
        if {![dict exists $values $name]} {
            error "checks: $deck printed no $name"
        }
        set value [dict get $values $name]
        if {![::libreader::number $value]} {
            error "checks: $deck measure $name is $value"
        }
        dict set result $name $value
    }
    return $result
}

# Errors unless the output of the deck reached both levels and its input ramp
# has the table's slew
proc ::checks::settled {deck values vdd slew} {
    set levels {low_level low high_level high}
    if {$deck eq "leakage_nand2"} {
        set levels {output_level high}
    }
    if {$deck eq "hidden_latch"} {
        set levels {q_level low q_peak low}
    }
    foreach {name level} $levels {
        set value [dict get $values $name]
        if {($level eq "low" && $value > 0.01 * $vdd) || ($level eq "high" && $value < 0.99 * $vdd)} {
            error "checks: $deck has not settled, $name is $value"
        }
    }
    if {[dict exists $values input_slew]} {
        set input [expr {[dict get $values input_slew] * 1e9}]
        if {abs($input - $slew) > 0.01 * $slew} {
            error "checks: $deck drove a slew of $input ns for $slew ns"
        }
    }
}

# The figure from the deck's measures, in the unit of the Liberty
proc ::checks::simulated {figure values vdd} {
    switch -- [dict get $figure kind] {
        delay {
            return [expr {[dict get $values [dict get $figure edge]_delay] * 1e9}]
        }
        slew {
            return [expr {[dict get $values [dict get $figure edge]_slew] * 1e9}]
        }
        capacitance {
            set rise [expr {-[dict get $values rise_charge] / $vdd}]
            set fall [expr {[dict get $values fall_charge] / $vdd}]
            return [expr {($rise + $fall) / 2 * 1e12}]
        }
        leakage {
            return [expr {[dict get $values supply_current] * $vdd * 1e12}]
        }
        energy {
            set times [schedule [dict get $figure slew] [dict get $figure load]]
            return [energy $values $vdd [expr {[dict get $figure load] * 1e-12}] \
                [dict get $times first] [dict get $times second] [dict get $times third]]
        }
        hidden {
            set times [schedule [dict get $figure slew] [dict get $figure load]]
            return [hidden $values $vdd [dict get $figure edge] \
                [dict get $times first] [dict get $times second] [dict get $times third]]
        }
    }
    error "checks: no figure of kind [dict get $figure kind]"
}

# Rise plus fall energy in pJ: supply energy over each edge's window, less the
# mean leakage of both levels over it, less C V^2 of the load on the rise.
# The leakage must stay a small correction, or the windows were too short.
proc ::checks::energy {values vdd load first second third} {
    set leakage [expr {-([dict get $values high_current] + [dict get $values low_current]) / 2 * $vdd}]
    set supplied [expr {-([dict get $values fall_charge] + [dict get $values rise_charge]) * $vdd}]
    set static [expr {$leakage * ($third - $first)}]
    set switching [expr {$supplied - $static - $load * $vdd * $vdd}]
    if {abs($static) > 0.01 * abs($switching)} {
        error "checks: leakage is [format %.3g [expr {abs($static / $switching) * 100}]]% of the switching energy"
    }
    return [expr {$switching * 1e12}]
}

# Energy in pJ of one GATE edge that moves no output: the supply's energy
# over that edge's window less the static copy's leakage over it, which must
# stay a small correction
proc ::checks::hidden {values vdd edge first second third} {
    set window [expr {$edge eq "rise" ? $second - $first : $third - $second}]
    set supplied [expr {-[dict get $values ${edge}_charge] * $vdd}]
    set static [expr {-[dict get $values static_current] * $vdd * $window}]
    if {abs($static) > 0.01 * abs($supplied - $static)} {
        error "checks: leakage is [format %.3g [expr {abs($static / ($supplied - $static)) * 100}]]% of the $edge energy"
    }
    return [expr {($supplied - $static) * 1e12}]
}

# pass or fail, and the Liberty's difference from the second simulation
proc ::checks::judge {liberty simulated tolerance} {
    if {![::libreader::number $liberty] || ![::libreader::number $simulated] || $simulated == 0} {
        error "checks: cannot compare '$liberty' with '$simulated'"
    }
    set difference [expr {($liberty - $simulated) / abs($simulated)}]
    return [list [expr {abs($difference) <= $tolerance ? "pass" : "fail"}] $difference]
}

proc ::checks::run_deck {deck dir} {
    variable decks
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    file copy -force [file join $decks $deck.sp] $dir
    set saved {}
    foreach {name value} {PDK ihp-sg13g2 OMP_NUM_THREADS 1} {
        if {[info exists ::env($name)]} {dict set saved $name $::env($name)}
        set ::env($name) $value
    }
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b -o $deck.log $deck.sp 2>@1} message]
    cd $here
    foreach name {PDK OMP_NUM_THREADS} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    if {$status} {
        error "checks: ngspice failed on $deck: $message"
    }
    set fd [open [file join $dir $deck.log]]
    set text [read $fd]
    close $fd
    return $text
}

# One row per figure: name, unit, Liberty, simulated, difference, verdict
proc ::checks::run {file outdir} {
    variable printed
    variable corner
    set vdd [lindex $corner 2]
    if {![file exists $file]} {
        error "checks: $file is missing"
    }
    set library [::libreader::read $file]
    set voltage [lindex [::libreader::attributes $library nom_voltage] end]
    if {![::libreader::number $voltage] || $voltage != $vdd} {
        error "checks: $file has nom_voltage '$voltage', the decks run at $vdd V"
    }
    set figures [figures $library]

    set results {}
    foreach deck [dict keys $printed] {
        lassign [point $figures $deck] slew load
        set dir [file join $outdir $deck]
        file mkdir $dir
        set fd [open [file join $dir point.sp] w]
        puts $fd [point_deck $deck $slew $load]
        close $fd
        set values [measures $deck [run_deck $deck $dir]]
        settled $deck $values $vdd $slew
        dict set results $deck $values
    }

    set rows {}
    foreach figure $figures {
        set value [simulated $figure [dict get $results [dict get $figure deck]] $vdd]
        lassign [judge [dict get $figure liberty] $value [dict get $figure tolerance]] verdict difference
        lappend rows [list [dict get $figure name] [dict get $figure unit] \
            [dict get $figure liberty] $value $difference $verdict]
    }
    return $rows
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/checks/compare.tcl LIB OUTDIR"
        exit 2
    }
    lassign $argv file outdir
    if {[catch {::checks::run $file [file normalize $outdir]} rows]} {
        puts stderr $rows
        exit 1
    }
    set failed 0
    puts [format "%-44s %-4s %12s %12s %8s" figure unit liberty simulated diff]
    foreach row $rows {
        lassign $row name unit liberty value difference verdict
        puts [format "%-44s %-4s %12.6g %12.6g %+7.2f%% %s" $name $unit $liberty $value \
            [expr {$difference * 100}] $verdict]
        if {$verdict ne "pass"} {incr failed}
    }
    exit [expr {$failed > 0}]
}
