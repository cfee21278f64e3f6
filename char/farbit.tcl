#!/usr/bin/env tclsh
# Far-bit bench, run by signoff once per corner.  It tiles a bank of 16
# slices, extracts it with `signoff extract` like every other cell, feeds
# VDD and VSS only at the outermost nodes of its Metal5 bars that the
# extracted netlist keeps, clears every bit but bit 7
# and drives that bit's D alone from a straight ramp of the Liberty's slew.
# Bit 7's D to PGATE and D to NGATE delays and transitions are compared
# with the slice's Liberty at the same slew and the stated loads; the
# largest deviation is farbit.deviation_pct, and the same with the bars fed
# at their left ends only is printed beside it, unjudged.
#
# The bench checks that the tile is made of the signed-off bank's slices,
# from the bank's netlist that signoff names.
#
# usage: tclsh char/farbit.tcl   (signoff sets SIGNOFF_CORNER, SIGNOFF_VDD,
#        SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR)

set here [file dirname [file normalize [info script]]]
source [file join $here jobs.tcl]
source [file join $here liberty_reader.tcl]
source [file join $here .. slice sizing.tcl]
source [file join $here .. cells hv_draw.tcl]
source [file join $here .. macro tile.tcl]

namespace eval ::farbit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cell ebtaper_bank16
    variable count 16
    variable bit 7

    # input slew (20 to 80%, ns) of the compared table point
    variable slew 0.06

    # D edges and the end of the run (ns), and the largest time step (ps)
    variable rise_ns 0.3
    variable fall_ns 2.3
    variable stop_ns 4.3
    variable step_ps 5

    # the figures, each output's delay and transition (slew) on both D
    # edges; D rising turns both outputs down
    variable figures {
        pgate_fall_delay pgate_rise_delay pgate_fall_slew pgate_rise_slew
        ngate_fall_delay ngate_rise_delay ngate_fall_slew ngate_rise_slew
    }
}

# A configuration for `signoff extract` that names the tiled bank alone
proc ::farbit::config {work} {
    variable cell
    return [join [list "include = \"signoff/ebtaper.limits.toml\"" "name = \"farbit\"" "" \
        "\[\[corner\]\]" "name = \"typ_3p30V_25C\"" "lib = \[\]" "" \
        "\[\[cell\]\]" "name = \"$cell\"" "row = false" \
        "layout = \"[file join $work gds $cell.gds]\"" \
        "schematic = \"[file join $work cdl $cell.cdl]\"" "parasitics = \"rc\""] \n]\n
}

# Tiles, draws the schematic and extracts the bank in work; returns the
# extracted netlist and Magic's resistance file of the extraction
proc ::farbit::build {work} {
    variable root
    variable cell
    variable count
    ::tile::parts $root $work
    set fd [open [file join $work tiler.log] w]
    puts $fd [::tile::layout $root $work $cell $count]
    close $fd
    ::tile::netlist $root $work $cell $count
    set fd [open [file join $work farbit.toml] w]
    puts -nonewline $fd [config $work]
    close $fd
    exec signoff extract --out [file join $work extract] --to [file join $work extracted] \
        [file join $work farbit.toml] $cell >& [file join $work extract.log]
    return [list [file join $work extracted $cell.spice] \
        [file join $work extract cells $cell rc flat.res.ext]]
}

# Nodes of Magic's resistance file: dict of node name to {x y} in um
proc ::farbit::res_nodes {text} {
    if {![regexp -line {^scale\s+\S+\s+\S+\s+(\S+)\s*$} $text -> scale]
            || ![string is double -strict $scale] || $scale <= 0} {
        error "farbit: the resistance file has no length scale"
    }
    set nodes {}
    foreach line [split $text \n] {
        if {![string match "rnode *" $line]} continue
        if {![regexp {^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$} $line -> name x y]} {
            error "farbit: garbled line of the resistance file: $line"
        }
        dict set nodes $name [list [expr {$x * $scale / 100.0}] [expr {$y * $scale / 100.0}]]
    }
    if {![dict size $nodes]} {error "farbit: the resistance file has no node"}
    return $nodes
}

# The outermost nodes of a supply on its bar's centre line that the
# netlist keeps: dict of left and right node and their places left_x and
# right_x along the bar (um).  The netlist keeps only some nodes of each
# network, so these may lie a strap or two inside the bar's last junction.
# supply names the port, bar is its Metal5 rectangle from the LEF.
proc ::farbit::feeds {nodes netlist supply bar} {
    if {![regexp "\\m${supply}__(\[A-Za-z0-9_\]+x)\[nt\]\\d+\\M" $netlist -> net]} {
        error "farbit: the netlist has no resistor network of $supply"
    }
    lassign $bar x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    set found {}
    dict for {name at} $nodes {
        lassign $at x y
        if {![regexp "^[string map {. \\.} $net]\\.(\[nt\]\\d+)\$" $name -> suffix]} continue
        if {abs($y - $centre) > 0.003 || $x < $x1 - 0.003 || $x > $x2 + 0.003} continue
        set node ${supply}__$net$suffix
        if {[regexp "\\m[string map {\[ \\\[ \] \\\]} $node]\\M" $netlist]} {
            lappend found [list $x $node]
        }
    }
    if {[llength $found] < 2} {error "farbit: $supply has fewer than two nodes on its bar"}
    set found [lsort -real -index 0 $found]
    lassign [lindex $found 0] left_x left
    lassign [lindex $found end] right_x right
    return [dict create left $left right $right left_x $left_x right_x $right_x]
}

# The netlist with extra ports on inner nodes, after the existing ones
proc ::farbit::with_ports {text cell extra} {
    set lines [split $text \n]
    set at [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    if {$at < 0} {error "farbit: the netlist has no subcircuit $cell"}
    while {[string match "+*" [lindex $lines $at+1]]} {incr at}
    return [join [linsert $lines $at+1 "+ [join $extra]"] \n]
}

# Devices of a subcircuit by model, width and length: dict of count
proc ::farbit::tally {text cell} {
    set inside 0
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp {\s(sg13_\w+)\s.*\mw=(\S+).*\ml=(\S+)} $line -> model w l]} {
            dict incr result "$model w=$w l=$l"
        }
    }
    if {![dict size $result]} {error "farbit: the netlist has no device of $cell"}
    return $result
}

# Errors unless the tile is made of the signed-off bank's slices: every
# kind of device of the bank, counted per slice, as often in the tile
proc ::farbit::same_slices {bank_text tile_text tile_count} {
    variable cell
    if {![regexp -line -nocase {^\.subckt\s+(ebtaper_bank\d+)\s(.*)$} $bank_text -> bank ports]} {
        error "farbit: the signed-off netlist has no bank"
    }
    set slices [llength [lsearch -all [regexp -all -inline {\S+} $ports] {D\[*\]}]]
    if {$slices < 1} {error "farbit: $bank has no bus D"}
    set signed [tally $bank_text $bank]
    set tiled [tally $tile_text $cell]
    foreach kind [lsort -unique [concat [dict keys $signed] [dict keys $tiled]]] {
        set have [expr {[dict exists $tiled $kind] ? [dict get $tiled $kind] : 0}]
        set want [expr {[dict exists $signed $kind] ? [dict get $signed $kind] : 0}]
        if {$have * $slices != $want * $tile_count} {
            error "farbit: the tile has $have of $kind, $bank has $want in $slices slices"
        }
    }
    return $slices
}

# Table value (ns) of an arc of the slice at one grid point
proc ::farbit::table_point {library output kind slew load} {
    set cells [::libreader::named $library cell ebtaper_slice]
    if {[llength $cells] != 1} {error "farbit: the library has no one cell ebtaper_slice"}
    set pins [::libreader::pin_groups [lindex $cells 0] $output]
    set arcs [::libreader::related [lindex $pins 0] timing D]
    if {[llength $arcs] != 1} {error "farbit: $output has [llength $arcs] timing groups from D"}
    set tables [::libreader::groups [lindex $arcs 0] $kind]
    if {[llength $tables] != 1} {error "farbit: $output from D has no one $kind table"}
    set table [::libreader::table $library [lindex $tables 0]]
    lassign [dict get $table indexes] slews loads
    set i [lsearch -real $slews $slew]
    set j [lsearch -real $loads $load]
    if {$i < 0 || $j < 0} {error "farbit: $slew ns and $load pF is no grid point of $output's $kind"}
    return [lindex [dict get $table rows] $i $j]
}

# Every figure of the slice's Liberty at the compared point: dict in ns
proc ::farbit::liberty {file loads} {
    variable slew
    variable figures
    set library [::libreader::read $file]
    set result {}
    foreach figure $figures {
        lassign [split $figure _] output edge kind
        set group [expr {$kind eq "delay" ? "cell_$edge" : "${edge}_transition"}]
        dict set result $figure [table_point $library [string toupper $output] $group $slew \
            [dict get $loads $output]]
    }
    return $result
}

# The deck: the bank with bit on d, oe, gate, reset_b, pgate and ngate,
# every other bit's inputs at ground, which clears it; a cell of plain pins
# is the bit itself.  feeds maps each extra port to a node, and sources
# each fed node to vdd or 0.
proc ::farbit::deck {corner vdd header netlist cell ports feeds sources loads} {
    variable bit
    variable slew
    variable rise_ns
    variable fall_ns
    variable stop_ns
    variable step_ps
    set ramp [expr {$slew / 0.6}]
    set lines [list "* Far-bit bench of $cell, bit $bit, at $corner" ".include $header" ".include $netlist"]
    lappend lines "vd d 0 pwl(0 0 ${rise_ns}n 0 [expr {$rise_ns + $ramp}]n $vdd ${fall_ns}n $vdd\
        [expr {$fall_ns + $ramp}]n 0)" "vhigh high 0 $vdd"

    set line xbank
    foreach port $ports {
        if {[dict exists $feeds $port]} {
            set node [dict get $feeds $port]
        } elseif {$port in {VDD VSS}} {
            set node [string tolower $port]_port
        } elseif {[regexp {^(\w+)(\[(\d+)\])?$} $port -> name - k]} {
            set node [string tolower $name]
            if {$k ne "" && $k != $bit} {
                set node [expr {$node in {pgate ngate} ? "${node}_$k" : 0}]
            } elseif {$node in {oe gate reset_b}} {
                set node high
            }
        } else {
            error "farbit: port $port of $cell is no pin, bus bit or supply"
        }
        append line " " $node
    }
    lappend lines "$line $cell"
    dict for {node level} $sources {
        lappend lines "v$node $node 0 [expr {$level eq "vdd" ? $vdd : 0}]"
    }
    foreach output {pgate ngate} {
        lappend lines "c$output $output 0 [dict get $loads $output]p"
    }

    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    foreach output {pgate ngate} {
        lappend lines \
            ".meas tran ${output}_fall_delay trig v(d) val=$half rise=1 targ v($output) val=$half fall=1" \
            ".meas tran ${output}_rise_delay trig v(d) val=$half fall=1 targ v($output) val=$half rise=1" \
            ".meas tran ${output}_fall_slew trig v($output) val=$high fall=1 targ v($output) val=$low fall=1" \
            ".meas tran ${output}_rise_slew trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
    }
    # KLU solves the bank's matrix in half the time of ngspice's default
    lappend lines ".meas tran input_slew trig v(d) val=$low rise=1 targ v(d) val=$high rise=1" \
        ".options method=gear num_threads=1 klu" ".tran 1p ${stop_ns}n 0 ${step_ps}p" ".end"
    return [join $lines \n]\n
}

# Measures of a run in ns; the input slew must be the table's
proc ::farbit::measures {text} {
    variable figures
    variable slew
    set values [::jobs::measures $text [list {*}$figures input_slew] farbit]
    set result {}
    dict for {name value} $values {
        if {$value <= 0} {error "farbit: $name is '$value'"}
        dict set result $name [expr {$value * 1e9}]
    }
    if {abs([dict get $result input_slew] - $slew) > 0.01 * $slew} {
        error "farbit: the deck drove a slew of [format %.4f [dict get $result input_slew]] ns"
    }
    return [dict remove $result input_slew]
}

# Deviation in percent of every figure from the table, signed
proc ::farbit::deviations {measured table} {
    variable figures
    set result {}
    foreach figure $figures {
        foreach {what values} [list measured $measured table $table] {
            if {![dict exists $values $figure] || ![::jobs::finite [dict get $values $figure]]} {
                error "farbit: no $what $figure"
            }
        }
        set want [dict get $table $figure]
        if {$want <= 0} {error "farbit: the table's $figure is '$want'"}
        dict set result $figure [expr {([dict get $measured $figure] - $want) / $want * 100.0}]
    }
    return $result
}

# The largest deviation by size, and the figure that has it
proc ::farbit::largest {deviations} {
    set worst ""
    set size -1
    dict for {figure value} $deviations {
        if {abs($value) > $size} {
            set size [expr {abs($value)}]
            set worst $figure
        }
    }
    if {$worst eq ""} {error "farbit: no deviation"}
    return [list $worst $size]
}

# Printed lines of the runs, {feed {measured ...} ...}, against the table
proc ::farbit::report {runs table} {
    variable figures
    set lines {}
    foreach figure $figures {
        lappend lines [format "table_%s_ns = %.4f" $figure [dict get $table $figure]]
    }
    foreach {feed measured} $runs {
        set deviations [deviations $measured $table]
        foreach figure $figures {
            lappend lines [format "%s_%s_ns = %.4f" $feed $figure [dict get $measured $figure]] \
                [format "%s_%s_pct = %.2f" $feed $figure [dict get $deviations $figure]]
        }
        lassign [largest $deviations] - size
        set name [expr {$feed eq "ends" ? "deviation_pct" : "deviation_${feed}_pct"}]
        lappend lines [format "%s = %.3f" $name $size]
    }
    return [join $lines \n]
}

proc ::farbit::main {} {
    variable root
    variable count
    ::jobs::bench_env farbit
    set corner $::env(SIGNOFF_CORNER)
    set signed [::jobs::read_file $::env(SIGNOFF_NETLIST)]
    set work [file join $::env(SIGNOFF_DIR) farbit]
    file delete -force $work
    file mkdir $work

    set sizes [::sizing::read_sizes [file join $root slice sizes.tcl]]
    set loads [dict create pgate [dict get $sizes pgate load_pf] ngate [dict get $sizes ngate load_pf]]
    set table [liberty [file join $root build lib ebtaper_slice_$corner.lib] $loads]

    set built [build $work]
    same_slices $signed [::jobs::read_file [lindex $built 0]] $count
    measure $corner $work $built $loads $table
}

# Feeds the built bank at both ends of its bars and at their left ends
# only, runs both decks and prints the figures
proc ::farbit::measure {corner work built loads table} {
    variable cell
    lassign $built netlist resistance
    set text [::jobs::read_file $netlist]
    set nodes [res_nodes [::jobs::read_file $resistance]]
    set bars [dict get [::hv::lef_pins [file join $work lef $cell.lef] $cell Metal5] pins]
    set feeds {}
    foreach supply {VDD VSS} {
        set rects [dict get $bars $supply]
        if {[llength $rects] != 1} {error "farbit: the bank has no one $supply bar"}
        dict set feeds $supply [feeds $nodes $text $supply [lindex $rects 0]]
    }

    # the bank with the bars' end nodes as ports, left then right
    set extra {}
    foreach supply {VDD VSS} {
        foreach side {left right} {lappend extra [dict get $feeds $supply $side]}
    }
    if {[llength [lsort -unique $extra]] != 4} {error "farbit: the bars' end nodes are not four"}
    set fed [file join $work fed.spice]
    set fd [open $fed w]
    puts -nonewline $fd [with_ports $text $cell $extra]
    close $fd
    set ports [list {*}[::jobs::ports $text $cell] VDD_LEFT VDD_RIGHT VSS_LEFT VSS_RIGHT]

    set vdd $::env(SIGNOFF_VDD)
    set dirs {}
    set ends [dict create VDD_LEFT vdd_left VDD_RIGHT vdd_right VSS_LEFT vss_left VSS_RIGHT vss_right]
    foreach feed {ends left} {
        set sources [dict create vdd_left vdd vss_left 0]
        if {$feed eq "ends"} {
            dict set sources vdd_right vdd
            dict set sources vss_right 0
        }
        set dir [file join $work $feed]
        file mkdir $dir
        set fd [open [file join $dir farbit.sp] w]
        puts -nonewline $fd [deck $corner $vdd $::env(SIGNOFF_HEADER) $fed $cell $ports $ends $sources $loads]
        close $fd
        lappend dirs $dir
    }
    ::jobs::run $dirs farbit.sp farbit.log 2

    set runs {}
    foreach feed {ends left} dir $dirs {
        lappend runs $feed [measures [::jobs::read_file [file join $dir farbit.log]]]
    }
    puts [report $runs $table]
    foreach supply {VDD VSS} {
        puts [format "%s_feeds_um = %.2f %.2f" [string tolower $supply] \
            [dict get $feeds $supply left_x] [dict get $feeds $supply right_x]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::farbit::main} message]} {
        puts stderr $message
        exit 1
    }
}
