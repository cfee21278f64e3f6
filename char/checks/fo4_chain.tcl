#!/usr/bin/env tclsh
# Second simulation of the fan-out study's FO4 and tau, and of a gate's g
# and p: runs a plain chain deck beside this script on the extracted cell
# and holds the study's typical figures to its mean stage delay.
#
# usage: tclsh char/checks/fo4_chain.tcl STUDY OUTDIR

source [file join [file dirname [file normalize [info script]]] .. jobs.tcl]

namespace eval ::fo4chain {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable corner typ_3p30V_25C
    variable tolerance_pct 5.0
}

# Mean stage delay of the chain and of each edge, in ps
proc ::fo4chain::measures {text {names {fo4 fo4_rise fo4_fall}}} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name\\s+=\\s*(\\S+)" $text -> value]} {
            error "fo4chain: the deck printed no $name"
        }
        if {![::jobs::finite $value] || $value <= 0} {
            error "fo4chain: $name is '$value'"
        }
        dict set values $name [expr {$value * 1e12}]
    }
    return $values
}

# Runs a chain deck beside this script on the extracted cell; returns its
# measures names in ps
proc ::fo4chain::simulate {outdir {name fo4_chain} {cell ebtaper_inv_1} {names {fo4 fo4_rise fo4_fall}}} {
    variable root
    set deck [file join $root char checks $name.sp]
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {error "fo4chain: $netlist is missing"}
    file delete -force $outdir
    file mkdir $outdir
    file copy $deck $netlist $outdir
    if {[catch {::jobs::run [list $outdir] $name.sp $name.log 1} message]} {
        error "fo4chain: $message"
    }
    return [measures [::jobs::read_file [file join $outdir $name.log]] $names]
}

# Findings against the study's g and p of a gate's input at the corner: a
# stage of a chain that drives fanout copies of the gate takes
# tau (g fanout + p), and the chain's mean stage must lie within the
# tolerance of it
proc ::fo4chain::judge_gate {chain block gate input fanout} {
    variable tolerance_pct
    if {![dict exists $block tau] || ![::jobs::finite [dict get $block tau]]} {
        error "fo4chain: the study gives no tau"
    }
    if {![dict exists $block gates $gate $input g] || ![dict exists $block gates $gate $input p]} {
        error "fo4chain: the study gives no g and p of $gate $input"
    }
    lassign [list [dict get $block gates $gate $input g] [dict get $block gates $gate $input p]] g p
    set predicted [expr {[dict get $block tau] * ($g * $fanout + $p)}]
    set delay [dict get $chain stage]
    set error [expr {($predicted - $delay) / $delay * 100.0}]
    if {abs($error) > $tolerance_pct} {
        return [list [format "study %s %s tau (%s x %d + %s) = %.1f ps is %+.1f%% off the chain's %.1f ps" \
            $gate $input $g $fanout $p $predicted $error $delay]]
    }
    return {}
}

# Findings against the study block of ebtaper at the corner: its FO4 and
# tau (4 + p_inv) must each lie within the tolerance of the chain's delay
proc ::fo4chain::judge {chain block} {
    variable tolerance_pct
    set findings {}
    foreach key {tau p_inv fo4} {
        if {![dict exists $block $key] || ![::jobs::finite [dict get $block $key]]} {
            error "fo4chain: the study gives no $key"
        }
    }
    set delay [dict get $chain fo4]
    set figures [dict create fo4 [dict get $block fo4] \
        "tau (4 + p_inv)" [expr {[dict get $block tau] * (4 + [dict get $block p_inv])}]]
    dict for {name value} $figures {
        set error [expr {($value - $delay) / $delay * 100.0}]
        if {abs($error) > $tolerance_pct} {
            lappend findings [format "study %s %.1f ps is %+.1f%% off the chain's %.1f ps" \
                $name $value $error $delay]
        }
    }
    return $findings
}

if {[info exists argv0] && [file tail $argv0] eq "fo4_chain.tcl"} {
    lassign $argv study outdir
    if {$outdir eq ""} {
        puts stderr "usage: tclsh char/checks/fo4_chain.tcl STUDY OUTDIR"
        exit 1
    }
    if {[catch {
        source [file join $::fo4chain::root char effort.tcl]
        set block [dict get [::effort::read_results $study] $::fo4chain::corner ebtaper]
        set chain [::fo4chain::simulate [file normalize $outdir]]
        set findings [::fo4chain::judge $chain $block]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "fo4 chain %.1f ps (rise %.1f, fall %.1f), study %s ps" \
        [dict get $chain fo4] [dict get $chain fo4_rise] [dict get $chain fo4_fall] \
        [dict get $block fo4]]
    foreach finding $findings {puts $finding}
    exit [expr {[llength $findings] > 0}]
}
