#!/usr/bin/env tclsh
# The kit's full DRC, with density and antenna rules, on the bank and on a
# composition of the bank with the kit's 1.2 V cells and pads, and a report
# of what ran and what each rule found.
#
# usage: tclsh tools/shuttle_drc.tcl OUTDIR
#
# Runs the kit's run_drc.py (libs.tech/klayout/tech/drc) once on
# build/gds/ebtaper_bank2.gds and once on the composition that
# macro/compose.py writes into OUTDIR, and writes OUTDIR/report.md: for each
# run its command line, the decks that ran, its time, the largest memory
# that the deck's KLayout runs logged, and the markers of every rule.
# Markers are not an error here; every rule with markers is a row of
# signoff/pending.  A run that did not finish, a report database that cannot
# be read, or a set of rules that differs from the one run_drc.py names is.

source [file join [file dirname [file normalize [info script]]] .. char jobs.tcl]

namespace eval ::shuttle {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bank ebtaper_bank2
    variable compose ebtaper_compose
}

proc ::shuttle::unescape {text} {
    string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text
}

# Rule descriptions and marker counts of a KLayout report database:
# {descriptions {rule text ...} markers {rule count ...}}
proc ::shuttle::markers {text} {
    if {![regexp {^\s*(<\?xml[^>]*\?>)?\s*<report-database>} $text]} {
        error "shuttle: not a KLayout report database"
    }
    if {![regexp {</report-database>\s*$} $text]} {
        error "shuttle: the report database is cut short"
    }
    set descriptions {}
    foreach {- name description} [regexp -all -inline \
            {<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        dict set descriptions [unescape $name] [unescape $description]
    }
    set markers {}
    set items [regexp -all -inline {<item>.*?</item>} $text]
    foreach item $items {
        if {![regexp {<category>([^<]*)</category>} $item -> category]} {
            error "shuttle: a marker without a rule"
        }
        set rule [string trim [unescape $category] ']
        if {![dict exists $descriptions $rule]} {
            error "shuttle: a marker of rule $rule, which the database does not describe"
        }
        dict incr markers $rule
    }
    if {[llength $items] != [regexp -all {<item>} $text]} {
        error "shuttle: a marker that does not close"
    }
    return [dict create descriptions $descriptions markers $markers]
}

# What run_drc.py's own log says: the decks it started, whether it finished,
# and the rules it names as violated: {decks {...} rules {...}}
proc ::shuttle::run_log {text} {
    set decks {}
    foreach {- deck} [regexp -all -inline -line {Running IHP-SG13G2 (\S+) checks on design} $text] {
        lappend decks $deck
    }
    if {![llength $decks]} {error "shuttle: run_drc.py started no deck"}
    if {![regexp -line {Total DRC Run time: } $text]} {
        error "shuttle: run_drc.py did not finish"
    }
    foreach deck $decks {
        if {$deck ne "main" && ![regexp -nocase -line "Completed running $deck checks" $text]} {
            error "shuttle: the $deck deck did not complete"
        }
    }
    if {[regexp -line {Violated rules are : \{([^\}]*)\}} $text -> named]} {
        set rules [lsort [lmap rule [split $named ,] {string trim [string trim $rule] '}]]
    } elseif {[regexp -line {Violations were detected} $text]} {
        error "shuttle: run_drc.py found violations and named no rule"
    } else {
        set rules {}
    }
    return [dict create decks $decks rules $rules]
}

# The largest "Memory Usage (NK)" that the deck logs of a run folder give, MB
proc ::shuttle::peak_memory {dir} {
    set peak 0
    set logs [glob -nocomplain -directory $dir *.log]
    if {![llength $logs]} {error "shuttle: no deck log in $dir"}
    foreach log $logs {
        foreach {- kb} [regexp -all -inline {Memory Usage \((\d+)K\)} [::jobs::read_file $log]] {
            if {$kb > $peak} {set peak $kb}
        }
    }
    if {$peak == 0} {error "shuttle: no deck log in $dir gives its memory"}
    return [expr {$peak / 1024.0}]
}

# Each layer's density over the whole layout and its bounds, from the
# density deck's log: {layer {density min max} ...}, an absent bound ""
proc ::shuttle::densities {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {(\S+)\s+Density % =\s*([0-9.]+)%\s*\[([^\]]*)\]} $line -> layer density bounds]} continue
        set min ""
        set max ""
        regexp {Min = ([0-9.]+)%} $bounds -> min
        regexp {Max = ([0-9.]+)%} $bounds -> max
        if {$min eq "" && $max eq ""} {error "shuttle: $layer has a density without a bound"}
        dict set result $layer [list $density $min $max]
    }
    if {![dict size $result]} {error "shuttle: the density log gives no density"}
    return $result
}

# Window rules of the density deck that its log says it executed: the
# rules whose names end in Fil.h or Fil.k, as MFil.k on every metal
proc ::shuttle::window_rules {text} {
    set rules {}
    foreach {- rule} [regexp -all -inline -line {Executing rule (\S+Fil\.[hk])\s*$} $text] {
        lappend rules $rule
    }
    if {![llength $rules]} {error "shuttle: the density log names no window rule"}
    return [lsort -unique $rules]
}

# Area of the layout in um2, from the density deck's log
proc ::shuttle::design_area {text} {
    if {![regexp -line {Total area of the design is ([0-9.eE+-]+) um\^2} $text -> area]
            || ![string is double -strict $area] || $area <= 0} {
        error "shuttle: the density log gives no area of the design"
    }
    return $area
}

# Side in um of the window of the kit's metal window rules (MFil.h, MFil.k)
proc ::shuttle::window_side {text} {
    if {![regexp {"MFil_h_w"\s*:\s*([0-9.]+)} $text -> side] || $side <= 0} {
        error "shuttle: the kit's rule values give no MFil_h_w"
    }
    return $side
}

# One run of the kit's deck: {command seconds log decks rules markers
# descriptions memory densities windows area}
proc ::shuttle::run_drc {gds top dir} {
    set script [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    if {![file readable $script]} {error "shuttle: $script is missing"}
    if {![file readable $gds]} {error "shuttle: $gds is missing"}
    file delete -force $dir
    file mkdir $dir
    set command [list python3 $script --path=$gds --topcell=$top --run_dir=$dir --antenna]
    set start [clock milliseconds]
    # run_drc.py exits 1 when it finds markers; its log decides
    catch {exec {*}$command >& [file join $dir run_drc.out]}
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set log [run_log [::jobs::read_file [file join $dir run_drc.out]]]
    set databases [glob -nocomplain -directory $dir *_full.lyrdb]
    if {[llength $databases] != 1} {error "shuttle: no single report database in $dir"}
    set found [markers [::jobs::read_file [lindex $databases 0]]]
    set rules [lsort [dict keys [dict get $found markers]]]
    if {$rules ne [dict get $log rules]} {
        error "shuttle: the report database has markers of {$rules}, run_drc.py names {[dict get $log rules]}"
    }
    set density_logs [glob -nocomplain -directory $dir *_density.log]
    if {[llength $density_logs] != 1} {error "shuttle: no single density log in $dir"}
    set density_log [::jobs::read_file [lindex $density_logs 0]]
    return [dict merge [dict create command $command seconds $seconds memory [peak_memory $dir] \
        densities [densities $density_log] windows [window_rules $density_log] \
        area [design_area $density_log]] $log $found]
}

# A word of a command line with the project's root and the kit's folder
# written as such: --path=/x/build/a.gds is --path=build/a.gds
proc ::shuttle::relative {word} {
    variable root
    set prefix ""
    regexp {^(--[a-z_]+=)(.*)$} $word -> prefix word
    if {[string first $root/ $word] == 0} {
        set word [string range $word [string length $root/] end]
    } elseif {[string first $::env(PDK_ROOT)/ $word] == 0} {
        set word "\$PDK_ROOT/[string range $word [string length $::env(PDK_ROOT)/] end]"
    }
    return $prefix$word
}

# The report's section of one run
proc ::shuttle::section {title run} {
    set command [lmap word [dict get $run command] {relative $word}]
    set lines [list "## $title" "" "Command: `[join $command]`" "" \
        "Decks that ran: [join [dict get $run decks] {, }]." \
        [format "Time: %.1f s. Largest memory logged by the deck's KLayout runs: %.0f MB." \
            [dict get $run seconds] [dict get $run memory]] ""]
    lappend lines "| Layer | Density over the layout | Bounds of the deck |" "|---|---|---|"
    dict for {layer values} [dict get $run densities] {
        lassign $values density min max
        set bounds {}
        if {$min ne ""} {lappend bounds "at least $min%"}
        if {$max ne ""} {lappend bounds "at most $max%"}
        set bounds [join $bounds ", "]
        lappend lines "| $layer | $density% | $bounds |"
    }
    lappend lines ""
    set markers [dict get $run markers]
    set clean [lmap rule [dict get $run windows] {expr {[dict exists $markers $rule] ? [continue] : $rule}}]
    lappend lines "Window rules of the density deck that ran and gave no marker: [join $clean {, }]." ""

    # a layout smaller than the window fills only part of one
    set side [window_side [::jobs::read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout \
        tech drc rule_decks sg13g2_tech_default.json]]]
    set shares {}
    dict for {layer values} [dict get $run densities] {
        if {![string match Metal* $layer]} continue
        lappend shares [format "%s %.3f%%" $layer \
            [expr {[lindex $values 0] * [dict get $run area] / ($side * $side)}]]
    }
    lappend lines [format "Area %.1f um2, which covers at most %s of one %g by %g um window of MFil.h and MFil.k, of\
        which each metal fills: %s." [dict get $run area] \
        [format %.3f%% [expr {100.0 * min(1.0, [dict get $run area] / ($side * $side))}]] $side $side \
        [join $shares {, }]] ""
    if {![dict size $markers]} {
        lappend lines "No rule gave a marker." ""
        return $lines
    }
    lappend lines "| Rule | Markers | Rule text of the deck |" "|---|---|---|"
    set total 0
    foreach rule [lsort [dict keys $markers]] {
        set text [string map {| /} [dict get $run descriptions $rule]]
        lappend lines "| $rule | [dict get $markers $rule] | $text |"
        incr total [dict get $markers $rule]
    }
    lappend lines "" "[dict size $markers] rules gave $total markers." ""
    return $lines
}

proc ::shuttle::main {outdir} {
    variable root
    variable bank
    variable compose
    source [file join $root template hv_template.tcl]
    set halo [dict get [::ebtaper::template::load] bank halo]
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set bank_gds [file join $root build gds $bank.gds]

    set composition [file join $outdir $compose.gds]
    if {[catch {exec klayout -b -r [file join $root macro compose.py] -rd bank=$bank_gds \
            -rd top=$bank -rd halo=$halo -rd out=$composition 2>@1} message]} {
        error "shuttle: the composition failed: $message"
    }
    set runs [list $bank [run_drc $bank_gds $bank [file join $outdir $bank]] \
        $compose [run_drc $composition $compose [file join $outdir $compose]]]

    set lines [list "# Shuttle DRC of $bank, written by tools/shuttle_drc.tcl (make shuttle-drc)" "" \
        "The kit's run_drc.py with its density rules and --antenna, on the bank alone and on\
        $compose (macro/compose.py): the bank with one sg13g2_IOPadTriOut30mA under\
        each slice, two rows of sg13g2_stdcell cells above it and one at each side, each\
        [format %.2f $halo] um from the bank's outline." ""]
    lappend lines {*}[section "$bank alone" [dict get $runs $bank]]
    lappend lines {*}[section "$compose, the bank with its neighbours" [dict get $runs $compose]]
    set fd [open [file join $outdir report.md] w]
    puts -nonewline $fd [join $lines \n]
    close $fd
    return $runs
}

if {[info exists argv0] && [file tail $argv0] eq "shuttle_drc.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/shuttle_drc.tcl OUTDIR"
        exit 2
    }
    if {[catch {::shuttle::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
    puts "wrote [file join [lindex $argv 0] report.md]"
}
