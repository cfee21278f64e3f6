#!/usr/bin/env tclsh
# Second simulation of the minimum GATE pulse of ebtaper_slice: the typical
# Liberty's width is simulated as a pulse whose 50% points lie that far
# apart, which must store OE and move PGATE no more than 5% later after its
# opening edge than a wide pulse does, and at 70% of it, which must not
# store OE.
#
# usage: tclsh char/checks/pulse_slice.tcl LIB OUTDIR

source [file join [file dirname [file normalize [info script]]] .. jobs.tcl]
source [file join [file dirname [file normalize [info script]]] .. liberty_reader.tcl]

namespace eval ::pulsecheck {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable deck [file normalize [file join [file dirname [info script]] pulse_slice.sp]]
    variable cell ebtaper_slice
    variable corner {typ_3p30V_25C mos_tt 3.3 25}

    # closing edge of every pulse and the opening edge of the wide one
    # before it, ns, as in the deck
    variable closing 3.0
    variable wide 2.0

    # how much later than after a wide pulse PGATE may move
    variable delay_factor 1.05
}

proc ::pulsecheck::library {file} {
    variable cell
    if {[catch {::libreader::read $file} library]} {error "pulsecheck: $library"}
    set cells [::libreader::named $library cell $cell]
    if {[llength $cells] != 1} {error "pulsecheck: $file has no cell $cell"}
    return [list $library [lindex $cells 0]]
}

# The GATE pulse width and its slew, in ns: {width slew}
proc ::pulsecheck::liberty_pulse {file} {
    lassign [library $file] library cell
    foreach pin [::libreader::named $cell pin GATE] {
        foreach timing [::libreader::related $pin timing GATE] {
            if {[lindex [::libreader::attributes $timing timing_type] end] ne "min_pulse_width"} continue
            set table [lindex [::libreader::groups $timing rise_constraint] 0]
            if {$table eq ""} break
            set data [::libreader::table $library $table]
            if {[dict get $data variables] ne {constrained_pin_transition}} {
                error "pulsecheck: the pulse table has axes [dict get $data variables]"
            }
            return [list [lindex [dict get $data rows] 0 0] [lindex [dict get $data indexes] 0 0]]
        }
    }
    error "pulsecheck: $file has no min_pulse_width rise_constraint on GATE"
}

# The lightest load of each output's D arc, pF: {pgate ngate}
proc ::pulsecheck::liberty_loads {file} {
    lassign [library $file] library cell
    set loads {}
    foreach output {PGATE NGATE} {
        set found ""
        foreach pin [::libreader::named $cell pin $output] {
            foreach timing [::libreader::related $pin timing D] {
                set table [lindex [::libreader::groups $timing cell_rise] 0]
                if {$table eq ""} continue
                set found [lindex [dict get [::libreader::table $library $table] indexes] 1 0]
            }
        }
        if {$found eq ""} {error "pulsecheck: $file has no D arc to $output"}
        lappend loads $found
    }
    return $loads
}

# The deck's measures; min_cross is left out where PGATE never fell after
# the tabled pulse
proc ::pulsecheck::measures {text} {
    set names {wide_cross min_level short_level gate_level}
    if {![regexp -line {^ *\.meas tran min_cross .* failed!$} $text]} {lappend names min_cross}
    return [::jobs::measures $text $names pulsecheck]
}

proc ::pulsecheck::simulate {width slew loads outdir} {
    variable root
    variable deck
    variable cell
    variable corner
    lassign $corner name section vdd temperature
    lassign $loads load nload
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {error "pulsecheck: $netlist is missing"}
    file delete -force $outdir
    file mkdir $outdir
    file copy $deck $outdir
    set fd [open [file join $outdir point.sp] w]
    puts $fd [join [list "* $name point of pulse_slice.sp, written by char/checks/pulse_slice.tcl" \
        ".lib cornerMOShv.lib $section" ".include $netlist" ".temp $temperature" \
        [format ".param vdd=%s slew=%.6e width=%.6e load=%.6e nload=%.6e" $vdd \
            [expr {$slew * 1e-9}] [expr {$width * 1e-9}] [expr {$load * 1e-12}] \
            [expr {$nload * 1e-12}]]] \n]
    close $fd
    if {[catch {::jobs::run [list $outdir] pulse_slice.sp pulse_slice.log 1} message]} {
        error "pulsecheck: $message"
    }
    return [measures [::jobs::read_file [file join $outdir pulse_slice.log]]]
}

# Findings: the pulse of the tabled width stores OE in time, the shorter
# one does not store it
proc ::pulsecheck::judge {values width vdd} {
    variable closing
    variable wide
    variable delay_factor
    set findings {}
    if {[dict get $values gate_level] > 0.1 * $vdd} {
        lappend findings "GATE has not fallen"
    }
    if {[dict get $values min_level] > 0.1 * $vdd} {
        lappend findings "the pulse of the tabled width did not store OE"
    }
    if {[dict get $values short_level] < 0.9 * $vdd} {
        lappend findings "the pulse of 70% of the tabled width stored OE"
    }
    if {![dict exists $values min_cross]} {
        return $findings
    }
    set reference [expr {[dict get $values wide_cross] - ($closing - $wide) * 1e-9}]
    set delay [expr {[dict get $values min_cross] - ($closing - $width) * 1e-9}]
    if {$delay > $delay_factor * $reference} {
        lappend findings "PGATE moved [format %.1f [expr {$delay * 1e12}]] ps after the opening\
            edge of the tabled pulse, against [format %.1f [expr {$reference * 1e12}]] ps after a wide one"
    }
    return $findings
}

if {[info exists argv0] && [file tail $argv0] eq "pulse_slice.tcl"} {
    lassign $argv lib outdir
    if {$outdir eq ""} {
        puts stderr "usage: tclsh char/checks/pulse_slice.tcl LIB OUTDIR"
        exit 1
    }
    if {[catch {
        lassign [::pulsecheck::liberty_pulse $lib] width slew
        set values [::pulsecheck::simulate $width $slew [::pulsecheck::liberty_loads $lib] \
            [file normalize $outdir]]
        set findings [::pulsecheck::judge $values $width [lindex $::pulsecheck::corner 2]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "GATE pulse $width ns at slew $slew ns: PGATE [dict get $values min_level] V after it,\
        [dict get $values short_level] V after one of 70% of it"
    foreach finding $findings {puts $finding}
    exit [expr {[llength $findings] > 0}]
}
