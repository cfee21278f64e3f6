#!/usr/bin/env tclsh
# Second simulation of one setup time of ebtaper_dlhrq_1: the typical
# Liberty's setup of a rising D to the falling GATE at both slews' first
# index is simulated with D rising a margin before it, which must be stored,
# and a margin after it, which must not.
#
# usage: tclsh char/checks/setup_latch.tcl LIB OUTDIR

source [file join [file dirname [file normalize [info script]]] .. jobs.tcl]
source [file join [file dirname [file normalize [info script]]] .. liberty_reader.tcl]

namespace eval ::setupcheck {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable deck [file normalize [file join [file dirname [info script]] setup_latch.sp]]
    variable cell ebtaper_dlhrq_1
    variable corner {typ_3p30V_25C mos_tt 3.3 25}

    # margin either side of the setup time: a share of it, at least a time
    variable margin_share 0.05
    variable margin_ns 0.003
}

# The setup and the slews of its first entry: {setup slew_d slew_g} in ns
proc ::setupcheck::liberty_setup {file} {
    variable cell
    if {[catch {::libreader::read $file} library]} {error "setupcheck: $library"}
    set cells [::libreader::named $library cell $cell]
    if {[llength $cells] != 1} {error "setupcheck: $file has no cell $cell"}
    foreach pin [::libreader::named [lindex $cells 0] pin D] {
        foreach timing [::libreader::related $pin timing GATE] {
            if {[lindex [::libreader::attributes $timing timing_type] end] ne "setup_falling"} continue
            set table [lindex [::libreader::groups $timing rise_constraint] 0]
            if {$table eq ""} break
            set data [::libreader::table $library $table]
            if {[dict get $data variables] ne {constrained_pin_transition related_pin_transition}} {
                error "setupcheck: the setup table has axes [dict get $data variables]"
            }
            lassign [dict get $data indexes] constrained related
            return [list [lindex [dict get $data rows] 0 0] [lindex $constrained 0] [lindex $related 0]]
        }
    }
    error "setupcheck: $file has no setup_falling rise_constraint of D to GATE"
}

# Levels of Q of the two latches, and of GATE, at the end
proc ::setupcheck::measures {text} {
    set values {}
    foreach name {early_level late_level gate_level} {
        if {![regexp -line "^$name\\s+=\\s*(\\S+)" $text -> value] || ![::jobs::finite $value]} {
            error "setupcheck: the deck printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

proc ::setupcheck::simulate {setup slew_d slew_g outdir} {
    variable root
    variable deck
    variable cell
    variable corner
    variable margin_share
    variable margin_ns
    lassign $corner name section vdd temperature
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {error "setupcheck: $netlist is missing"}
    set margin [expr {max($margin_share * abs($setup), $margin_ns)}]
    file delete -force $outdir
    file mkdir $outdir
    file copy $deck $outdir
    set fd [open [file join $outdir point.sp] w]
    puts $fd [join [list "* $name point of setup_latch.sp, written by char/checks/setup_latch.tcl" \
        ".lib cornerMOShv.lib $section" ".include $netlist" ".temp $temperature" \
        [format ".param vdd=%s slew_d=%.6e slew_g=%.6e early=%.6e late=%.6e" $vdd \
            [expr {$slew_d * 1e-9}] [expr {$slew_g * 1e-9}] \
            [expr {($setup + $margin) * 1e-9}] [expr {($setup - $margin) * 1e-9}]]] \n]
    close $fd
    if {[catch {::jobs::run [list $outdir] setup_latch.sp setup_latch.log 1} message]} {
        error "setupcheck: $message"
    }
    return [measures [::jobs::read_file [file join $outdir setup_latch.log]]]
}

# Findings: D rising before the setup time must be stored, after it not
proc ::setupcheck::judge {values vdd} {
    set findings {}
    if {[dict get $values gate_level] > 0.1 * $vdd} {
        lappend findings "GATE has not fallen"
    }
    if {[dict get $values early_level] < 0.9 * $vdd} {
        lappend findings "D rising before the setup time was not stored"
    }
    if {[dict get $values late_level] > 0.1 * $vdd} {
        lappend findings "D rising after the setup time was stored"
    }
    return $findings
}

if {[info exists argv0] && [file tail $argv0] eq "setup_latch.tcl"} {
    lassign $argv lib outdir
    if {$outdir eq ""} {
        puts stderr "usage: tclsh char/checks/setup_latch.tcl LIB OUTDIR"
        exit 1
    }
    if {[catch {
        lassign [::setupcheck::liberty_setup $lib] setup slew_d slew_g
        set values [::setupcheck::simulate $setup $slew_d $slew_g [file normalize $outdir]]
        set findings [::setupcheck::judge $values [lindex $::setupcheck::corner 2]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "setup $setup ns at D slew $slew_d ns and GATE slew $slew_g ns: Q [dict get $values early_level] V\
        with D before it, [dict get $values late_level] V after it"
    foreach finding $findings {puts $finding}
    exit [expr {[llength $findings] > 0}]
}
