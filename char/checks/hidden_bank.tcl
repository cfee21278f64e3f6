#!/usr/bin/env tclsh
# Second simulation of the energy that the D and OE edges of one bit of
# ebtaper_bank2 draw without moving an output, on the bank's extracted
# netlist: each edge's energy from VDD, less the leakage over its window,
# against the rise_power and fall_power of that bit's bus in the typical
# Liberty of its corner, at its first slew.
#
# usage: tclsh char/checks/hidden_bank.tcl LIB OUTDIR

source [file join [file dirname [file normalize [info script]]] .. jobs.tcl]
source [file join [file dirname [file normalize [info script]]] .. liberty_reader.tcl]

namespace eval ::hiddenbank {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable deck [file normalize [file join [file dirname [info script]] hidden_bank.sp]]
    variable cell ebtaper_bank2
    # corner: model section, supply, temperature
    variable corners {typ_3p30V_25C {mos_tt 3.3 25} slow_3p00V_25C {mos_ss 3.0 25}}

    # the inputs whose edges are judged, the slew entry, the load on each
    # output of the bit under test (pF) and each window, as in the deck (s)
    variable inputs {D OE}
    variable position 0
    variable load 0.14
    variable window 4e-9

    # how far a simulated energy may lie from the table's, as a share of it
    variable tolerance 0.10
}

# The corner of the library and the hidden rise_power and fall_power of
# each judged input's bus at the first slew, pJ:
# {corner C slew S D {rise R fall F} OE {...}}
proc ::hiddenbank::liberty_energies {file} {
    variable cell
    variable corners
    variable inputs
    variable position
    if {[catch {::libreader::read $file} library]} {error "hiddenbank: $library"}
    set cells [::libreader::named $library cell $cell]
    if {[llength $cells] != 1} {error "hiddenbank: $file has no cell $cell"}
    set corner ""
    regexp "^${cell}_(.+)\$" [::libreader::name $library] -> corner
    if {![dict exists $corners $corner]} {
        error "hiddenbank: $file is of no corner of the decks ([dict keys $corners])"
    }
    set voltage [lindex [::libreader::attributes $library nom_voltage] end]
    if {$voltage != [lindex [dict get $corners $corner] 1]} {
        error "hiddenbank: $file has nom_voltage '$voltage' at $corner"
    }
    set result [dict create corner $corner]
    foreach input $inputs {
        set buses [::libreader::named [lindex $cells 0] bus $input]
        if {[llength $buses] != 1} {error "hiddenbank: $file has no bus $input"}
        foreach power [::libreader::groups [lindex $buses 0] internal_power] {
            if {[llength [::libreader::attributes $power related_pin]]} continue
            foreach edge {rise fall} {
                set table [lindex [::libreader::groups $power ${edge}_power] 0]
                if {$table eq ""} {error "hiddenbank: $input has no hidden ${edge}_power"}
                set data [::libreader::table $library $table]
                set slew [lindex [dict get $data indexes] 0 $position]
                set value [lindex [dict get $data rows] 0 $position]
                if {$slew eq "" || $value eq ""} {
                    error "hiddenbank: $input ${edge}_power has no entry $position"
                }
                if {[dict exists $result slew] && [dict get $result slew] != $slew} {
                    error "hiddenbank: the hidden tables of $input have another first slew"
                }
                dict set result slew $slew
                dict set result $input $edge $value
            }
        }
        if {![dict exists $result $input]} {error "hiddenbank: $input has no hidden power"}
    }
    return $result
}

# The bank's instance line with bit on the deck's nodes and every other
# bit's inputs at ground, which clears it
proc ::hiddenbank::instance {ports bit} {
    variable cell
    set nodes {}
    foreach port $ports {
        if {$port in {VDD VSS}} {
            lappend nodes [expr {$port eq "VDD" ? "vdd" : "0"}]
        } elseif {[regexp {^(\w+)\[(\d+)\]$} $port -> name k]} {
            set name [string tolower $name]
            if {$k == $bit} {
                lappend nodes $name
            } elseif {$name in {pgate ngate}} {
                lappend nodes ${name}_$k
            } else {
                lappend nodes 0
            }
        } else {
            error "hiddenbank: port $port is no bus bit or supply"
        }
    }
    if {"d" ni $nodes} {error "hiddenbank: the bank has no bit $bit"}
    return "xdut $nodes $cell"
}

proc ::hiddenbank::measures {text} {
    ::jobs::converged $text hiddenbank
    return [::jobs::measures $text {static_current d_rise_charge d_fall_charge
        oe_rise_charge oe_fall_charge input_slew pgate_low ngate_high} hiddenbank]
}

# Each edge's energy in pJ from the measures: {D {rise R fall F} OE {...}}
proc ::hiddenbank::energies {values vdd} {
    variable window
    set static [expr {-[dict get $values static_current] * $vdd * $window}]
    set result {}
    foreach input {D OE} {
        foreach edge {rise fall} {
            set name "[string tolower $input]_${edge}_charge"
            set supplied [expr {-[dict get $values $name] * $vdd}]
            if {abs($static) > 0.01 * abs($supplied - $static)} {
                error "hiddenbank: leakage is [format %.3g [expr {abs($static / ($supplied - $static)) * 100}]]%\
                    of the $input $edge energy"
            }
            dict set result $input $edge [expr {($supplied - $static) * 1e12}]
        }
    }
    return $result
}

# Findings: the outputs stayed, the slew is the table's, every edge's
# energy lies within the tolerance of the table's
proc ::hiddenbank::judge {values table vdd bit} {
    variable tolerance
    set findings {}
    if {[dict get $values pgate_low] < 0.9 * $vdd} {lappend findings "bit $bit: PGATE moved"}
    if {[dict get $values ngate_high] > 0.1 * $vdd} {lappend findings "bit $bit: NGATE moved"}
    set slew [expr {[dict get $values input_slew] * 1e9}]
    if {abs($slew - [dict get $table slew]) > 0.01 * [dict get $table slew]} {
        lappend findings "bit $bit: the deck drove a slew of [format %.4f $slew] ns"
    }
    set simulated [energies $values $vdd]
    foreach input {D OE} {
        foreach edge {rise fall} {
            set want [dict get $table $input $edge]
            set got [dict get $simulated $input $edge]
            if {![::jobs::finite $want] || $want == 0} {
                error "hiddenbank: the table gives '$want' for $input $edge"
            }
            if {abs($got - $want) > $tolerance * abs($want)} {
                lappend findings [format "bit %d: %s %s_power %.4f pJ in the table, %.4f pJ simulated" \
                    $bit $input $edge $want $got]
            }
        }
    }
    return $findings
}

# Runs every bit in its own folder at a corner; returns {bit values ...}
proc ::hiddenbank::simulate {bits slew corner outdir} {
    variable root
    variable deck
    variable cell
    variable corners
    variable load
    set name $corner
    lassign [dict get $corners $corner] section vdd temperature
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {error "hiddenbank: $netlist is missing"}
    set ports [::jobs::ports [::jobs::read_file $netlist] $cell]
    if {$ports eq ""} {error "hiddenbank: $netlist has no subcircuit $cell"}
    set dirs {}
    foreach bit $bits {
        set dir [file join $outdir bit$bit]
        file delete -force $dir
        file mkdir $dir
        file copy $deck $dir
        set fd [open [file join $dir point.sp] w]
        puts $fd [join [list "* $name point of hidden_bank.sp for bit $bit, written by char/checks/hidden_bank.tcl" \
            ".lib cornerMOShv.lib $section" ".include $netlist" ".temp $temperature" \
            [format ".param vdd=%s slew=%.6e load=%.6e" $vdd [expr {$slew * 1e-9}] [expr {$load * 1e-12}]] \
            [instance $ports $bit]] \n]
        close $fd
        lappend dirs $dir
    }
    if {[catch {::jobs::run $dirs hidden_bank.sp hidden_bank.log} message]} {
        error "hiddenbank: $message"
    }
    set result {}
    foreach bit $bits dir $dirs {
        dict set result $bit [measures [::jobs::read_file [file join $dir hidden_bank.log]]]
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "hidden_bank.tcl"} {
    lassign $argv lib outdir
    if {$outdir eq ""} {
        puts stderr "usage: tclsh char/checks/hidden_bank.tcl LIB OUTDIR"
        exit 1
    }
    set findings {}
    if {[catch {
        set table [::hiddenbank::liberty_energies $lib]
        set corner [dict get $table corner]
        set vdd [lindex [dict get $::hiddenbank::corners $corner] 1]
        set runs [::hiddenbank::simulate {0 1 2 3} [dict get $table slew] $corner [file normalize $outdir]]
        dict for {bit values} $runs {
            set energies [::hiddenbank::energies $values $vdd]
            puts [format "bit %d: D %.4f / %.4f pJ, OE %.4f / %.4f pJ (rise / fall; table D %.4f / %.4f, OE %.4f / %.4f)" \
                $bit [dict get $energies D rise] [dict get $energies D fall] \
                [dict get $energies OE rise] [dict get $energies OE fall] \
                [dict get $table D rise] [dict get $table D fall] \
                [dict get $table OE rise] [dict get $table OE fall]]
            lappend findings {*}[::hiddenbank::judge $values $table $vdd $bit]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    foreach finding $findings {puts $finding}
    exit [expr {[llength $findings] > 0}]
}
