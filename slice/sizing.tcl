#!/usr/bin/env tclsh
# Taper sizing of ebtaper_slice from the fan-out study.  Each chain is a NAND2
# or NOR2 on D followed by an even number of inverters; the number of stages
# with the least logical-effort delay at the study's typical corner is chosen,
# the sizes are worked back from the load and rounded to the drives we have.
# Writes slice/sizes.tcl and the slice schematic, and prints the figures.
#
# usage: tclsh slice/sizing.tcl ?STUDY? ?OUTDIR?

namespace eval ::sizing {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the corner whose figures size the chains
    variable corner typ_3p30V_25C

    # each chain: gate on D, the enable on its other input, output port and
    # the specification's load in pF
    variable chains {
        pgate {gate nand2 enable EN output PGATE load_pf 0.42}
        ngate {gate nor2 enable EN_N output NGATE load_pf 0.15}
    }

    # drives we have: X size -> cell; above the largest, repeated instances
    variable drives {1 ebtaper_inv_1 2 ebtaper_inv_2 4 ebtaper_inv_4 8 ebtaper_inv_8}
    variable gate_cells {nand2 ebtaper_nand2_1 nor2 ebtaper_nor2_1}

    # stage counts tried, gate included
    variable most_stages 15
}

lappend auto_path [file join $::sizing::root le]
package require ebtaper::le

# Study figures of one corner: {gates DATA drives DRIVES cin_ff FF tau PS}
proc ::sizing::study {file corner} {
    set data [::ebtaper::le::read_data $file $corner]
    foreach gate {inv nand2 nor2} {
        if {![dict exists $data $gate]} {
            error "corner $corner of $file has no gate $gate"
        }
        dict for {input figures} [dict get $data $gate] {
            if {![dict exists $figures cin]} {
                error "gate $gate input $input at $corner in $file has no cin"
            }
        }
    }
    return [dict create gates $data drives [::ebtaper::le::read_drives $file $corner] \
        cin_ff [::ebtaper::le::read_cin_ff $file $corner] \
        tau [::ebtaper::le::read_tau $file $corner]]
}

# The least of candidates {input N D} by D; equal delays go to the fewer
# stages, then to the first input name, so the order given never matters
proc ::sizing::least {candidates} {
    if {[llength $candidates] == 0} {error "sizing: no candidate chain"}
    return [lindex [lsort -real -index 2 [lsort -integer -index 1 \
        [lsort -dictionary -index 0 $candidates]]] 0]
}

# The drive nearest in ratio to an ideal size, as {cell count}; the ladder
# is X1, X2, X4, X8, then repeated X8, and a size exactly between two steps
# goes to the larger
proc ::sizing::round_size {size} {
    variable drives
    if {![::ebtaper::le::positive $size]} {
        error "sizing: size '$size' is not a positive number"
    }
    set ladder [dict keys $drives]
    set largest [lindex $ladder end]
    for {set m 2} {$m <= int(ceil($size / $largest)) + 1} {incr m} {
        lappend ladder [expr {$m * $largest}]
    }
    set best [lindex $ladder 0]
    foreach step $ladder {
        set gap [expr {abs(log($size / $step))}]
        set best_gap [expr {abs(log($size / $best))}]
        if {$gap < $best_gap - 1e-12 || (abs($gap - $best_gap) <= 1e-12 && $step > $best)} {
            set best $step
        }
    }
    if {$best > $largest} {
        return [list [dict get $drives $largest] [expr {$best / $largest}]]
    }
    return [list [dict get $drives $best] 1]
}

# The key of a value in a dict, or ""
proc ::sizing::key_of {table value} {
    dict for {key entry} $table {
        if {$entry eq $value} {return $key}
    }
    return ""
}

# g, p and input capacitance (X1 units) of one stage as built at a corner
proc ::sizing::stage_figures {figures stage {input A}} {
    variable drives
    variable gate_cells
    lassign $stage cell count
    set gate [key_of $gate_cells $cell]
    set size [key_of $drives $cell]
    if {$gate ne ""} {
        set row [dict get $figures gates $gate $input]
    } elseif {$size eq "1"} {
        set row [dict get $figures gates inv A]
    } elseif {$size ne ""} {
        set row [dict get $figures drives inv_$size]
    } else {
        error "sizing: no figures for cell $cell"
    }
    return [list [dict get $row g] [dict get $row p] [expr {$count * [dict get $row cin]}]]
}

# Load of a chain in X1 input capacitances at a corner
proc ::sizing::load_units {figures load_pf} {
    return [expr {$load_pf * 1000.0 / [dict get $figures cin_ff]}]
}

# Logical-effort delay in tau of a chain as built: cells {{cell count} ...},
# the first being the gate driven on input
proc ::sizing::predict {figures cells input load_pf} {
    set gs {}
    set ps {}
    set cins {}
    set i 0
    foreach stage $cells {
        lassign [stage_figures $figures $stage [expr {$i == 0 ? $input : "A"}]] g p cin
        lappend gs $g
        lappend ps $p
        lappend cins $cin
        incr i
    }
    return [::ebtaper::le::delay_of_sizes $gs $ps $cins [load_units $figures $load_pf]]
}

# Candidates {input N D} of one chain: every input of the gate, and every
# stage count of the right sense
proc ::sizing::candidates {figures gate load_pf} {
    variable most_stages
    set data [dict get $figures gates]
    set load [load_units $figures $load_pf]
    set result {}
    foreach input [dict keys [dict get $data $gate]] {
        set cin [dict get $data $gate $input cin]
        for {set n 1} {$n <= $most_stages} {incr n 2} {
            lassign [::ebtaper::le::stage_data [list $gate:$input] $data $n] gs ps
            set effort [::ebtaper::le::path_effort $gs 1.0 [expr {$load / $cin}]]
            lappend result [list $input $n [::ebtaper::le::path_delay $effort $n [::ebtaper::le::sum $ps]]]
        }
    }
    return $result
}

# One chain sized at the sizing corner: a dict of its figures
proc ::sizing::size_chain {figures gate load_pf} {
    variable gate_cells
    set data [dict get $figures gates]
    lassign [least [candidates $figures $gate $load_pf]] input n delay
    lassign [::ebtaper::le::stage_data [list $gate:$input] $data $n] gs ps
    set load [load_units $figures $load_pf]
    set effort [::ebtaper::le::path_effort $gs 1.0 \
        [expr {$load / [dict get $data $gate $input cin]}]]
    set f [::ebtaper::le::stage_effort $effort $n]
    set ideal [::ebtaper::le::sizes $gs $load $f]
    set cells [list [list [dict get $gate_cells $gate] 1]]
    foreach size [lrange $ideal 1 end] {
        lappend cells [round_size $size]
    }
    return [dict create input $input stages $n effort $effort stage_effort $f \
        delay $delay ideal $ideal cells $cells]
}

proc ::sizing::number {value} {
    return [format %.4g $value]
}

# Every chain sized from the study, with its prediction at each corner
proc ::sizing::size_all {file} {
    variable corner
    variable chains
    set corners [::ebtaper::le::corners $file]
    set figures [study $file $corner]
    set result {}
    dict for {chain spec} $chains {
        set sized [size_chain $figures [dict get $spec gate] [dict get $spec load_pf]]
        set predicted {}
        foreach other $corners {
            set at [study $file $other]
            set tau [predict $at [dict get $sized cells] [dict get $sized input] [dict get $spec load_pf]]
            dict set predicted $other [list tau [number $tau] ps [number [expr {$tau * [dict get $at tau]}]]]
        }
        dict set result $chain [dict create \
            output [dict get $spec output] load_pf [dict get $spec load_pf] \
            gate [dict get $spec gate] input [dict get $sized input] \
            stages [dict get $sized stages] effort [number [dict get $sized effort]] \
            stage_effort [number [dict get $sized stage_effort]] \
            delay_tau [number [dict get $sized delay]] \
            ideal [lmap size [dict get $sized ideal] {number $size}] \
            cells [dict get $sized cells] predicted $predicted]
    }
    return $result
}

# The committed sizes file of the slice
proc ::sizing::format_sizes {sizes study} {
    variable corner
    set lines [list "# Taper sizes of ebtaper_slice, written by slice/sizing.tcl from $study ($corner); do not edit"]
    dict for {chain figures} $sizes {
        lappend lines "$chain \{"
        dict for {key value} $figures {
            lappend lines "    [list $key $value]"
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

# Sizes file back as a dict
proc ::sizing::read_sizes {file} {
    if {![file readable $file]} {error "sizing: sizes file $file is missing"}
    set fd [open $file]
    set text [read $fd]
    close $fd
    regsub -all -line {^\s*#.*$} $text {} text
    if {[catch {dict size $text}]} {error "sizing: sizes file $file is not a dict"}
    foreach chain {pgate ngate} {
        foreach key {output load_pf input cells} {
            if {![dict exists $text $chain $key]} {
                error "sizing: sizes file $file has no $key for $chain"
            }
        }
    }
    return $text
}

# Pins of an xschem symbol: name -> {x y}
proc ::sizing::symbol_pins {file} {
    set fd [open $file]
    set text [read $fd]
    close $fd
    set pins {}
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $text] {
        dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $pins
}

proc ::sizing::coordinate {value} {
    return [format %g $value]
}

# One instance of one of our cells with a label on each pin: lines of the
# schematic
proc ::sizing::instance {name cell x y nets counter} {
    variable root
    upvar $counter labels
    set symbol [file join $root cells $cell $cell.sym]
    set lines [list "C \{$cell/$cell.sym\} $x $y 0 0 \{name=$name\}"]
    dict for {pin at} [symbol_pins $symbol] {
        if {![dict exists $nets $pin]} {error "sizing: no net for pin $pin of $name"}
        lassign $at px py
        set flip [expr {$px > 0 ? 1 : 0}]
        lappend lines "C \{lab_pin.sym\} [coordinate [expr {$x + $px}]] [coordinate [expr {$y + $py}]] 0 $flip \{name=l[incr labels] lab=[dict get $nets $pin]\}"
    }
    return $lines
}

# Every instance of the slice with its nets, in schematic order: a list of
# {name cell nets chain stage copy}, where chain is "" for the latch and the
# EN_N inverter, stage counts from 1 at the gate and copy from 1
proc ::sizing::instances {sizes} {
    variable chains
    set supply {VDD VDD VSS VSS}
    set result [list \
        [list xlatch ebtaper_dlhrq_1 [dict merge $supply {D OE GATE GATE RESET_B RESET_B Q EN}] "" 0 1] \
        [list xen_n ebtaper_inv_1 [dict merge $supply {A EN Y EN_N}] "" 0 1]]
    dict for {chain spec} $chains {
        set figures [dict get $sizes $chain]
        set enable [dict get $spec enable]
        set prefix [string index $chain 0]
        set input [dict get $figures input]
        set other [expr {$input eq "A" ? "B" : "A"}]
        set cells [dict get $figures cells]
        set k 0
        foreach stage $cells {
            lassign $stage cell count
            incr k
            set in [expr {$k == 1 ? "D" : "$prefix[expr {$k - 1}]"}]
            set out [expr {$k == [llength $cells] ? [dict get $figures output] : "$prefix$k"}]
            for {set j 1} {$j <= $count} {incr j} {
                set name [expr {$count > 1 ? "x$prefix${k}_$j" : "x$prefix$k"}]
                set nets [expr {$k == 1 ? [list $input $in $other $enable Y $out]
                                        : [list A $in Y $out]}]
                lappend result [list $name $cell [dict merge $supply $nets] $chain $k $j]
            }
        }
    }
    return $result
}

# The slice schematic from the sizes
proc ::sizing::schematic {sizes study} {
    set lines [list "v \{xschem version=3.4.8RC file_version=1.2\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
    lappend lines "T \{ebtaper_slice, written by slice/sizing.tcl from $study and slice/sizes.tcl; do not edit\} -200 -620 0 0 0.4 0.4 \{\}"
    set ports {D in OE in GATE in RESET_B in PGATE out NGATE out VDD inout VSS inout}
    set i 0
    dict for {port dir} $ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
        set x [expr {$dir eq "out" ? 1600 : -400}]
        lappend lines "C \{$symbol\} $x [expr {-300 + 40 * $i}] 0 0 \{name=p[incr i] lab=$port\}"
    }

    # latch and inverter in a column, each chain in a row of stages
    set labels 0
    set rows {}
    foreach item [instances $sizes] {
        lassign $item name cell nets chain stage copy
        if {$chain eq ""} {
            set x -200
            set y [expr {$name eq "xlatch" ? 0 : 200}]
        } else {
            if {![dict exists $rows $chain]} {dict set rows $chain [dict size $rows]}
            set x [expr {100 + 200 * ($stage - 1)}]
            set y [expr {([dict get $rows $chain] == 0 ? -200 : 300) + 160 * ($copy - 1)}]
        }
        lappend lines {*}[instance $name $cell $x $y $nets labels]
    }
    return [join $lines \n]\n
}

# Printed figures of each chain
proc ::sizing::report {sizes} {
    set lines {}
    dict for {chain figures} $sizes {
        set names [lmap stage [dict get $figures cells] {
            lassign $stage cell count
            expr {$count > 1 ? "${count}x$cell" : $cell}
        }]
        lappend lines "$chain: [dict get $figures gate] on input [dict get $figures input],\
            N = [dict get $figures stages], F = [dict get $figures effort],\
            f = [dict get $figures stage_effort], D = [dict get $figures delay_tau] tau"
        lappend lines "$chain ideal input capacitance (X1 units): [dict get $figures ideal]"
        lappend lines "$chain rounded: [join $names {, }]"
        dict for {corner predicted} [dict get $figures predicted] {
            lappend lines "$chain predicted as built at $corner: [dict get $predicted tau] tau,\
                [dict get $predicted ps] ps"
        }
    }
    return [join $lines \n]
}

proc ::sizing::write {file text} {
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
}

proc ::sizing::main {argv} {
    variable root
    set study [expr {[llength $argv] > 0 ? [lindex $argv 0] : "char/results/effort.tcl"}]
    set outdir [expr {[llength $argv] > 1 ? [lindex $argv 1] : "slice"}]
    if {[llength $argv] > 2} {
        error "usage: tclsh slice/sizing.tcl ?STUDY? ?OUTDIR?"
    }
    set sizes [size_all $study]
    file mkdir $outdir
    write [file join $outdir sizes.tcl] [format_sizes $sizes $study]
    write [file join $outdir ebtaper_slice.sch] [schematic $sizes $study]
    puts [report $sizes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sizing::main $argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
