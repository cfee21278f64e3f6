#!/usr/bin/env tclsh
# Far-bit bench, run by signoff once per corner.  It tiles a bank of 16
# slices twice, with the bars' port labels at their left and at their right
# ends, and extracts both with `signoff extract` like every other cell.  The
# extracted netlist keeps one node per port, so the decks take the left
# tile's netlist with Magic's own supply networks of the same extraction, in
# which every junction on the bars is a node, and join each bar's right end
# to it as Magic joined the port in the right tile.  Every bit but bit 7 is
# cleared, and that bit's D alone is driven from a straight ramp of the
# Liberty's slew.  Bit 7's D to PGATE and D to NGATE delays and transitions
# are compared with the slice's Liberty at the same slew and the stated
# loads.  The largest deviation with the bars fed at both very ends is
# farbit.deviation_pct; beside it, unjudged, the same fed at the left ends
# only and every 75.6 um.
#
# The kit's extraction deck gives the NWell no resistance, so the tile's
# well, unbroken under every slice, comes out as a conductor of no
# resistance joined to every tap contact, a path along the bank beside the
# VDD bar that a real well never offers.  The decks keep each slice's well
# apart, and the bench fails unless each bar's resistance from end to end
# is within 20% of its sheet resistance times its squares.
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
source [file join $here .. template hv_template.tcl]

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

    # spacing (um) of a feed grid's stripes, the TopMetal1 stripe pitch of
    # the kit's grid in OpenROAD-flow-scripts
    variable spacing 75.6

    # sheet resistance (ohms per square) of the kit's typical extraction
    # style, and how far a bar's extracted resistance may lie from the
    # hand figure
    variable sheet {metal1 0.110 metal4 0.088 metal5 0.088}
    variable tolerance 0.2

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

# Tiles, draws the schematic and extracts the bank in work/END for each end
# of the bars that carries their labels; returns a dict of END to the
# extracted netlist, Magic's own netlist, resistance file and extraction of
# it, and the tiler's log
proc ::farbit::build {work} {
    variable root
    variable cell
    variable count
    set result {}
    foreach end {left right} {
        set dir [file join $work $end]
        ::tile::parts $root $dir
        ::tile::layout $root $dir $cell [list $count $end]
        ::tile::netlist $root $dir $cell $count
        set fd [open [file join $dir farbit.toml] w]
        puts -nonewline $fd [config $dir]
        close $fd
        exec signoff extract --out [file join $dir extract] --to [file join $dir extracted] \
            [file join $dir farbit.toml] $cell >& [file join $dir extract.log]
        set magic [file join $dir extract cells $cell rc flat]
        dict set result $end [dict create netlist [file join $dir extracted $cell.spice] \
            magic $magic.spice resistance $magic.res.ext extraction $magic.ext \
            log [file join $dir log $cell.magic.log]]
    }
    return $result
}

# Length of a unit of a Magic file, in um
proc ::farbit::scale {text what} {
    if {![regexp -line {^scale\s+\S+\s+\S+\s+(\S+)\s*$} $text -> scale]
            || ![string is double -strict $scale] || $scale <= 0} {
        error "farbit: the $what has no length scale"
    }
    return [expr {$scale / 100.0}]
}

# Nodes of Magic's resistance file: dict of node name to {x y} in um
proc ::farbit::res_nodes {text} {
    set scale [scale $text "resistance file"]
    set nodes {}
    foreach line [split $text \n] {
        if {![string match "rnode *" $line]} continue
        if {![regexp {^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)\s+\S+\s*$} $line -> name x y]} {
            error "farbit: garbled line of the resistance file: $line"
        }
        dict set nodes $name [list [expr {$x * $scale}] [expr {$y * $scale}]]
    }
    if {![dict size $nodes]} {error "farbit: the resistance file has no node"}
    return $nodes
}

# Place of a port's node in Magic's extraction, {x y} in um
proc ::farbit::port_at {text label} {
    set scale [scale $text extraction]
    set quoted [string map {. \\.} $label]
    if {![regexp -line "^port\\s+\"$quoted\"\\s+\\d+\\s+(-?\\d+)\\s+(-?\\d+)\\s+(-?\\d+)\\s+(-?\\d+)\\s+\\S+\\s*\$" \
            $text -> x1 y1 x2 y2]} {
        error "farbit: the extraction has no port $label"
    }
    return [list [expr {($x1 + $x2) / 2.0 * $scale}] [expr {($y1 + $y2) / 2.0 * $scale}]]
}

# The bars that the tiler drew, from its log: dict of supply to {x1 y1 x2 y2}
proc ::farbit::bars {text} {
    set result {}
    foreach {- supply rect} [regexp -all -inline -line {^EBTAPER BAR (\w+) (.*)$} $text] {
        if {[llength $rect] != 4} {error "farbit: garbled bar of $supply: $rect"}
        foreach value $rect {
            if {![string is double -strict $value]} {error "farbit: garbled bar of $supply: $rect"}
        }
        dict set result $supply $rect
    }
    foreach supply {VDD VSS} {
        if {![dict exists $result $supply]} {error "farbit: the tiler drew no $supply bar"}
    }
    return $result
}

# Distance (um) of a feed at {x y} from the end of bar {x1 y1 x2 y2} that it
# stands for; a feed off the bar or more than 1 um from that end fails
proc ::farbit::end_feed {supply at bar side} {
    lassign $at x y
    lassign $bar x1 y1 x2 y2
    if {$y < $y1 || $y > $y2 || $x < $x1 || $x > $x2} {
        error "farbit: the $supply feed at $x $y lies off its bar"
    }
    set distance [expr {$side eq "left" ? $x - $x1 : $x2 - $x}]
    if {$distance > 1.0} {
        error [format "farbit: the %s feed lies %.3f um from the bar's %s end" $supply $distance $side]
    }
    return $distance
}

# Magic's name of a supply's network in the extracted netlist
proc ::farbit::label {netlist supply} {
    if {![regexp "\\m${supply}__(\[A-Za-z0-9_\]+x)\[nt\]\\d+\\M" $netlist -> label]} {
        error "farbit: the netlist has no resistor network of $supply"
    }
    return $label
}

# The node of a supply's network in the extracted netlist that Magic calls
# name, or "" for a node of another net
proc ::farbit::renamed {name label supply} {
    if {$name eq $label} {return $supply}
    if {[string match $label.* $name] && [regexp {^[nt]\d+$} [string range $name [string length $label.] end]]} {
        return ${supply}__$label[string range $name [string length $label.] end]
    }
    return ""
}

# Resistors of a supply's network in Magic's own netlist, named as the
# extracted netlist names them: list of {a b ohms}; the port is the supply
proc ::farbit::network {text label supply} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b ohms]} continue
        set names [lsearch -all -inline -not [list [renamed $a $label $supply] [renamed $b $label $supply]] ""]
        if {[llength $names] == 1} {error "farbit: resistor '$line' joins $supply to another net"}
        if {[llength $names] == 2} {lappend result [list {*}$names $ohms]}
    }
    if {![llength $result]} {error "farbit: Magic's netlist has no resistor of $label"}
    return $result
}

# The extracted netlist with a supply's reduced network replaced by Magic's
# own, in which every junction of the bars is a node; every node of the
# supply that the netlist keeps must be one of Magic's
proc ::farbit::unreduced {text cell supply network} {
    set nodes [dict create $supply 1]
    foreach resistor $network {
        dict set nodes [lindex $resistor 0] 1
        dict set nodes [lindex $resistor 1] 1
    }
    set lines {}
    set inside 0
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {set inside 1}
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set k 0
            foreach resistor $network {
                lappend lines "Rfarbit_${supply}_[incr k] [join $resistor]"
            }
            set inside 0
        }
        if {$inside && [regexp {^R\S*\s+(\S+)\s+(\S+)\s+\S+\s*$} $line -> a b]
                && [dict exists $nodes $a] && [dict exists $nodes $b]} {
            incr dropped
            continue
        }
        foreach node [regexp -all -inline "\\m${supply}__\\w+" $line] {
            if {![dict exists $nodes $node]} {error "farbit: node $node is not in Magic's network of $supply"}
        }
        lappend lines $line
    }
    if {!$dropped} {error "farbit: the netlist has no resistor of $supply's network"}
    return [join $lines \n]
}

# A node's place and kind, a device's terminal (t) or a junction (n), by
# by which nodes of two extractions correspond
proc ::farbit::place {name at} {
    if {![regexp {\.([nt])\d+$} $name -> kind]} {error "farbit: node $name is no terminal or junction"}
    return [format "%.3f %.3f %s" {*}$at $kind]
}

# This extraction's network (label, nodes, network as {a b ohms}) with the
# other extraction's port (text, other_label, other_nodes) joined to it.
# Magic puts a port's node on the bar and splits the resistor of the bar
# segment beside it there, so the resistors from the port through nodes
# that this extraction lacks, up to the first nodes at places that it has,
# are added, and the segment that they split is taken out.  The port
# becomes SUPPLY_RIGHT and the nodes between SUPPLY_RIGHT_K.  Where this
# extraction has more than one node at a place (a bar's Metal5 and Metal4
# nodes at a Via4), the segment that the port splits decides between them.
proc ::farbit::attachment {text other_label other_nodes label nodes supply network} {
    set places {}
    dict for {name at} $nodes {
        set node [renamed $name $label $supply]
        if {$node eq "" || $node eq $supply} continue
        dict lappend places [place $name $at] $node
    }
    set resistors {}
    foreach line [split $text \n] {
        if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b ohms]} continue
        if {[renamed $a $other_label $supply] ne "" && [renamed $b $other_label $supply] ne ""} {
            lappend resistors [list $a $b $ohms]
        }
    }

    # from the port through the nodes that this extraction lacks
    set names [dict create $other_label ${supply}_RIGHT]
    set queue [list $other_label]
    set used {}
    set added {}
    set choices {}
    while {[llength $queue]} {
        set queue [lassign $queue from]
        set k -1
        foreach resistor $resistors {
            incr k
            lassign $resistor a b ohms
            if {$a eq $from} {
                set to $b
            } elseif {$b eq $from} {
                set to $a
            } else {
                continue
            }
            if {[dict exists $used $k]} continue
            dict set used $k 1
            if {![dict exists $names $to]} {
                if {![dict exists $other_nodes $to]} {error "farbit: node $to has no place"}
                set place [place $to [dict get $other_nodes $to]]
                if {[dict exists $places $place] && [llength [dict get $places $place]] == 1} {
                    dict set names $to [lindex [dict get $places $place] 0]
                } elseif {[dict exists $places $place]} {
                    set token @[string map {" " _} $place]
                    dict set names $to $token
                    dict set choices $token [dict get $places $place]
                } else {
                    dict set names $to ${supply}_RIGHT_[dict size $names]
                    lappend queue $to
                }
            }
            lappend added [list [dict get $names $from] [dict get $names $to] $ohms]
        }
    }

    # each node between splits one segment of this network in two
    set result $network
    set chosen {}
    foreach new [lsearch -all -inline -glob [dict values $names] ${supply}_RIGHT_*] {
        set ends {}
        foreach resistor $added {
            lassign $resistor a b ohms
            if {$b eq $new} {lassign [list $b $a] a b}
            if {$a ne $new || [string match ${supply}_RIGHT* $b]} continue
            lappend ends $b $ohms
        }
        if {[llength $ends] != 4} {error "farbit: the port $other_label joins $supply other than on one segment"}
        lassign $ends a ra b rb
        set whole [expr {$ra + $rb}]
        set from [expr {[dict exists $choices $a] ? [dict get $choices $a] : [list $a]}]
        set to [expr {[dict exists $choices $b] ? [dict get $choices $b] : [list $b]}]
        set matches {}
        set k -1
        foreach resistor $result {
            incr k
            lassign $resistor x y ohms
            if {abs($ohms - $whole) > 1e-3 * $whole} continue
            if {$x in $from && $y in $to} {
                lappend matches [list $k $x $y]
            } elseif {$y in $from && $x in $to} {
                lappend matches [list $k $y $x]
            }
        }
        if {[llength $matches] != 1} {
            error "farbit: $supply has no one segment from [join $from /] to [join $to /] of $whole ohms"
        }
        lassign [lindex $matches 0] index chosen_a chosen_b
        set result [lreplace $result $index $index]
        foreach {token node} [list $a $chosen_a $b $chosen_b] {
            if {[dict exists $choices $token]} {dict set chosen $token $node}
        }
    }
    if {![llength $added]} {error "farbit: the port $other_label joins no node"}
    set joined {}
    foreach resistor $added {
        foreach end [lrange $resistor 0 1] {
            if {[dict exists $choices $end] && ![dict exists $chosen $end]} {
                error "farbit: more than one node of $supply at [string map {_ " "} [string range $end 1 end]]"
            }
        }
        lappend joined [lmap end $resistor {expr {[dict exists $chosen $end] ? [dict get $chosen $end] : $end}}]
    }
    return [concat $result $joined]
}

# The nodes on a bar's centre line nearest the points every spacing um from
# its left end, the end itself left out: list of {node offset_um}
proc ::farbit::stripes {nodes label supply bar spacing} {
    lassign $bar x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    set line {}
    dict for {name at} $nodes {
        lassign $at x y
        set node [renamed $name $label $supply]
        if {$node eq "" || $node eq $supply} continue
        if {abs($y - $centre) > 0.003 || $x < $x1 || $x > $x2} continue
        lappend line [list $x $node]
    }
    if {![llength $line]} {error "farbit: $supply has no node on its bar"}
    set result {}
    for {set k 1} {$x1 + $k * $spacing <= $x2} {incr k} {
        set want [expr {$x1 + $k * $spacing}]
        set best ""
        foreach point $line {
            set offset [expr {abs([lindex $point 0] - $want)}]
            if {$best eq "" || $offset < [lindex $best 1]} {set best [list [lindex $point 1] $offset]}
        }
        lappend result $best
    }
    return $result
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

# Slice of a node by its name, from the schematic's instance xsliceK or
# bus bit K; "" for a node of no slice
proc ::farbit::slice_named {node} {
    if {[regexp {^xslice(\d+)_} $node -> k] || [regexp {\[(\d+)\]} $node -> k]} {return $k}
    return ""
}

# Slice over x (um) on a bar {x1 y1 x2 y2} of count slices; the end caps
# go with the slice beside them
proc ::farbit::slice_at {x bar count} {
    lassign $bar x1 - x2
    set k [expr {int(floor(($x - $x1) * $count / ($x2 - $x1)))}]
    return [expr {min(max($k, 0), $count - 1)}]
}

# The netlist with each slice's well apart.  The well is every pmos bulk
# node and every node that Magic joins to one (::jobs::join_ohms); each goes
# with its slice, by its devices' names or else by its place (places: node
# to x in um).  Joins between slices are dropped, and a bulk node that
# devices of several slices share is split into one node per slice, NAME_K:
# its devices go by the slice that their other terminals name, a capacitor
# by its other node's slice, a resistor by the slice under its other node,
# and a capacitor to a supply is shared out equally, because every slice
# draws the same well.  Every piece of the well must keep a tap.
proc ::farbit::split_wells {text cell places bar count} {
    set device {^(X\S*\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s+sg13_\w+.*)$}
    set resistor {^(R\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$}
    set lines [split $text \n]
    set first [lsearch -regexp $lines "(?i)^\\.subckt\\s+$cell\\s"]
    set last [lsearch -start [expr {max($first, 0)}] -regexp $lines {(?i)^\.ends}]
    if {$first < 0 || $last < 0} {error "farbit: the netlist has no subcircuit $cell"}

    # the pmos devices' bulk nodes with the slices of their devices, and
    # Magic's joins
    set users {}
    set named {}
    set joins {}
    foreach line [lrange $lines $first $last] {
        if {[regexp $device $line -> terminals bulk rest]} {
            if {![string match *pmos* [lindex $rest 0]]} continue
            set slices [lsort -unique [lsearch -all -inline -not \
                [lmap node [lrange $terminals 1 end] {slice_named $node}] ""]]
            dict set named [lindex $line 0] $slices
            if {![dict exists $users $bulk]} {dict set users $bulk {}}
            foreach k $slices {dict set users $bulk $k 1}
        } elseif {[regexp $resistor $line -> - a b ohms] && [string is double -strict $ohms]
                && $ohms < $::jobs::join_ohms} {
            dict lappend joins $a $b
            dict lappend joins $b $a
        }
    }

    # the well and the slice of each of its nodes
    set well {}
    set queue [dict keys $users]
    foreach node $queue {dict set well $node 1}
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $joins $node]} continue
        foreach next [dict get $joins $node] {
            if {![dict exists $well $next]} {
                dict set well $next 1
                lappend queue $next
            }
        }
    }
    set slice {}
    set shared {}
    foreach node [dict keys $well] {
        set slices [expr {[dict exists $users $node] ? [dict keys [dict get $users $node]] : {}}]
        if {[llength $slices] > 1} {
            dict set shared $node 1
        } elseif {[llength $slices] == 1} {
            dict set slice $node [lindex $slices 0]
        } elseif {[dict exists $places $node]} {
            dict set slice $node [slice_at [dict get $places $node] $bar $count]
        } else {
            error "farbit: node $node of the well has no slice"
        }
    }

    set result [lrange $lines 0 $first-1]
    set pieces {}
    set tapped {}
    foreach line [lrange $lines $first $last] {
        set tokens [regexp -all -inline {\S+} $line]
        set hits [lmap node $tokens {expr {[dict exists $well $node] ? $node : [continue]}}]
        if {![llength $hits]} {
            lappend result $line
            continue
        }
        if {[regexp $device $line -> terminals bulk rest]} {
            if {[llength $hits] > 1 || $bulk ne [lindex $hits 0]} {
                error "farbit: device [lindex $line 0] joins the well other than by its bulk"
            }
            if {[dict exists $shared $bulk]} {
                set slices [dict get $named [lindex $line 0]]
                if {[llength $slices] != 1} {
                    error "farbit: device [lindex $line 0] on the well $bulk names slices '$slices'"
                }
                set line "$terminals${bulk}_[lindex $slices 0]$rest"
            }
            lappend result $line
        } elseif {[regexp $resistor $line -> name a b ohms]} {
            if {[llength $hits] == 2} {
                if {[dict exists $shared $a] && [dict exists $shared $b]} {
                    error "farbit: resistor $name joins two shared wells"
                }
                set ka [expr {[dict exists $shared $a] ? [dict get $slice $b] : [dict get $slice $a]}]
                set kb [expr {[dict exists $shared $b] ? [dict get $slice $a] : [dict get $slice $b]}]
                if {$ka != $kb} continue
                set ends [lmap node [list $a $b] {expr {[dict exists $shared $node] ? "${node}_$ka" : $node}}]
                lappend result "$name [join $ends] $ohms"
                dict lappend pieces [lindex $ends 0] [lindex $ends 1]
                dict lappend pieces [lindex $ends 1] [lindex $ends 0]
                continue
            }
            set node [lindex $hits 0]
            set other [expr {$a eq $node ? $b : $a}]
            if {[dict exists $shared $node]} {
                if {![dict exists $places $other]} {
                    error "farbit: resistor $name joins the well $node to $other, of no place"
                }
                set k [slice_at [dict get $places $other] $bar $count]
                set line "$name ${node}_$k $other $ohms"
                set node ${node}_$k
            }
            dict set tapped $node 1
            lappend result $line
        } elseif {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b value]} {
            set split [lmap hit $hits {expr {[dict exists $shared $hit] ? $hit : [continue]}}]
            if {![llength $split]} {
                lappend result $line
                continue
            }
            if {[llength $hits] > 1} {error "farbit: capacitor $name joins the well $split to the well"}
            set node [lindex $hits 0]
            set other [expr {$a eq $node ? $b : $a}]
            set k [slice_named $other]
            if {![string is double -strict $value]} {error "farbit: garbled capacitor '$line'"}
            if {$k ne ""} {
                lappend result "$name ${node}_$k $other $value"
            } elseif {[regexp {^(VDD|VSS)(__|$)} $other]} {
                for {set k 0} {$k < $count} {incr k} {
                    lappend result "${name}_$k ${node}_$k $other [expr {$value / $count}]"
                }
            } else {
                error "farbit: capacitor $name joins the well $node to $other, of no slice"
            }
        } else {
            error "farbit: '$line' joins the well [lindex $hits 0]"
        }
    }
    lappend result {*}[lrange $lines $last+1 end]

    # every piece of the well left joined to a tap
    set nodes [dict keys [dict filter $well script {node -} {expr {![dict exists $shared $node]}}]]
    dict for {node -} $shared {
        foreach k [dict keys [dict get $users $node]] {lappend nodes ${node}_$k}
    }
    set seen {}
    foreach start $nodes {
        if {[dict exists $seen $start]} continue
        set piece [list $start]
        dict set seen $start 1
        for {set i 0} {$i < [llength $piece]} {incr i} {
            if {![dict exists $pieces [lindex $piece $i]]} continue
            foreach next [dict get $pieces [lindex $piece $i]] {
                if {![dict exists $seen $next]} {
                    dict set seen $next 1
                    lappend piece $next
                }
            }
        }
        if {![llength [lmap node $piece {expr {[dict exists $tapped $node] ? 1 : [continue]}}]]} {
            error "farbit: the well at $start has no tap"
        }
    }
    return [join $result \n]
}

# Resistance (ohms) of each supply's network in the bench's netlist from
# its left feed to its right one: ngspice's operating point of the network
# alone, run in dir
proc ::farbit::bar_ohms {text dir} {
    set lines [list "* End-to-end resistance of the supply bars"]
    foreach supply {VDD VSS} {
        set resistors [regexp -all -inline -line "^Rfarbit_${supply}_\\d+ .*\$" $text]
        if {![llength $resistors]} {error "farbit: the netlist has no network of $supply"}
        lappend lines {*}$resistors "v$supply $supply 0 0" "i$supply 0 ${supply}_RIGHT 1"
    }
    lappend lines ".dc ivdd 1 2 1" ".meas dc vdd_ohms find v(vdd_right) at=1" \
        ".meas dc vss_ohms find v(vss_right) at=1" ".end"
    file mkdir $dir
    set fd [open [file join $dir ohms.sp] w]
    puts $fd [join $lines \n]
    close $fd
    ::jobs::run [list $dir] ohms.sp ohms.log 1
    set values [::jobs::measures [::jobs::read_file [file join $dir ohms.log]] {vdd_ohms vss_ohms} farbit]
    return [dict create VDD [dict get $values vdd_ohms] VSS [dict get $values vss_ohms]]
}

# Hand figure of a bar (ohms): the layers {layer width ...} in parallel
# over length um, each its sheet resistance times its squares
proc ::farbit::hand_ohms {length layers} {
    variable sheet
    if {![string is double -strict $length] || $length <= 0} {error "farbit: garbled bar length '$length'"}
    if {![llength $layers] || [llength $layers] % 2} {error "farbit: garbled bar layers '$layers'"}
    set conductance 0.0
    foreach {layer width} $layers {
        if {![dict exists $sheet $layer]} {error "farbit: no sheet resistance of $layer"}
        if {![string is double -strict $width] || $width <= 0} {error "farbit: garbled width '$width' of $layer"}
        set conductance [expr {$conductance + $width / ([dict get $sheet $layer] * $length)}]
    }
    return [expr {1.0 / $conductance}]
}

# The layers of each bar and their widths (um), from the template: the
# slices' two spines and the rail
proc ::farbit::bar_layers {} {
    set template [::ebtaper::template::load]
    set layers {}
    foreach kind {spine lower_spine} {
        lappend layers [dict get $template slice ${kind}_layer] [dict get $template slice ${kind}_width]
    }
    return [list {*}$layers [dict get $template rail layer] [dict get $template rail width]]
}

# Errors unless a bar's extracted resistance lies within the tolerance of
# the hand figure
proc ::farbit::check_bar {supply ohms hand} {
    variable tolerance
    foreach value [list $ohms $hand] {
        if {![::jobs::finite $value] || $value <= 0} {error "farbit: garbled resistance '$value' of the $supply bar"}
    }
    if {abs($ohms - $hand) > $tolerance * $hand} {
        error [format "farbit: the %s bar measures %.2f ohms from end to end, against %.2f ohms by hand" \
            $supply $ohms $hand]
    }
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
    # KLU solves the bank's matrix in half the time of ngspice's default,
    # but its operating point of the bank fed at both ends failed at the
    # slow corner without a path to ground from every node; the shunt gives
    # one and left every figure the same to seven digits as without KLU
    lappend lines ".meas tran input_slew trig v(d) val=$low rise=1 targ v(d) val=$high rise=1" \
        ".options method=gear num_threads=1 klu rshunt=1e12" ".tran 1p ${stop_ns}n 0 ${step_ps}p" ".end"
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
        # two decimals: the tile's extraction differs a little between
        # runs, which moved the figure by up to 0.006 points
        lassign [largest $deviations] - size
        set name [expr {$feed eq "ends" ? "deviation_pct" : "deviation_${feed}_pct"}]
        lappend lines [format "%s = %.2f" $name $size]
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
    same_slices $signed [::jobs::read_file [dict get $built left netlist]] $count
    measure $corner $work $built $loads $table
}

# The bank of the left-labelled extraction with Magic's own supply networks,
# each bar's right end joined as in the right-labelled one, and the nodes
# that the decks feed as extra ports; returns {text ports feeds sources
# places located}, where feeds maps each port to a deck node, sources each
# way of feeding to its nodes and levels, places are the printed lines of
# the feeds' distances from the ends and from the stripes, and located maps
# each node of the supply networks to its x (um)
proc ::farbit::fed_bank {built} {
    variable cell
    variable spacing
    set files {}
    foreach end {left right} {
        foreach kind {netlist magic resistance extraction log} {
            dict set files $end $kind [::jobs::read_file [dict get $built $end $kind]]
        }
    }
    set text [dict get $files left netlist]
    set nodes [res_nodes [dict get $files left resistance]]
    set other_nodes [res_nodes [dict get $files right resistance]]
    set bars [bars [dict get $files left log]]
    if {$bars ne [bars [dict get $files right log]]} {error "farbit: the two tiles' bars differ"}

    set ports [::jobs::ports $text $cell]
    set extra {}
    set feeds {}
    set sources [dict create ends {} left {} grid {}]
    set places {}
    set located {}
    foreach supply {VDD VSS} {
        set level [expr {$supply eq "VDD" ? "vdd" : 0}]
        set name [string tolower $supply]
        set bar [dict get $bars $supply]
        set label [label $text $supply]
        set other_label [label [dict get $files right netlist] $supply]
        set left_end [end_feed $supply [port_at [dict get $files left extraction] $label] $bar left]
        set right_end [end_feed $supply [port_at [dict get $files right extraction] $other_label] $bar right]

        # the right end joined to this network as Magic joined it there
        set network [attachment [dict get $files right magic] $other_label $other_nodes \
            $label $nodes $supply [network [dict get $files left magic] $label $supply]]
        set text [unreduced $text $cell $supply $network]
        dict for {magic at} $nodes {
            set node [renamed $magic $label $supply]
            if {$node ne ""} {dict set located $node [lindex $at 0]}
        }

        dict set feeds $supply ${name}_left
        dict set feeds ${supply}_RIGHT ${name}_right
        lappend extra ${supply}_RIGHT
        foreach feed {ends left grid} {dict set sources $feed ${name}_left $level}
        dict set sources ends ${name}_right $level

        set worst 0
        set k 0
        foreach stripe [stripes $nodes $label $supply $bar $spacing] {
            lassign $stripe node offset
            lappend extra $node
            dict set feeds $node ${name}_grid[incr k]
            dict set sources grid ${name}_grid$k $level
            set worst [expr {max($worst, $offset)}]
        }
        lappend places [format "%s_end_feeds_um = %.3f %.3f" $name $left_end $right_end] \
            [format "%s_grid_offset_um = %.3f" $name $worst]
    }
    return [list [with_ports $text $cell $extra] [list {*}$ports {*}$extra] $feeds $sources $places $located]
}

# Feeds the built bank at both ends of its bars, at their left ends only
# and every stripe pitch, runs the three decks and prints the figures
proc ::farbit::measure {corner work built loads table} {
    variable cell
    variable count
    lassign [fed_bank $built] text ports feeds sources places located
    set bar [bars [::jobs::read_file [dict get $built left log]]]
    set text [split_wells $text $cell $located [dict get $bar VDD] $count]
    set fed [file join $work fed.spice]
    set fd [open $fed w]
    puts -nonewline $fd $text
    close $fd

    # each bar against its hand figure
    set ohms [bar_ohms $text [file join $work ohms]]
    foreach supply {VDD VSS} {
        lassign [dict get $bar $supply] x1 - x2
        set hand [hand_ohms [expr {$x2 - $x1}] [bar_layers]]
        check_bar $supply [dict get $ohms $supply] $hand
        lappend places [format "%s_bar_ohm = %.2f" [string tolower $supply] [dict get $ohms $supply]] \
            [format "%s_bar_hand_ohm = %.2f" [string tolower $supply] $hand]
    }

    set vdd $::env(SIGNOFF_VDD)
    set dirs {}
    foreach feed {ends left grid} {
        set dir [file join $work $feed]
        file mkdir $dir
        set fd [open [file join $dir farbit.sp] w]
        puts -nonewline $fd [deck $corner $vdd $::env(SIGNOFF_HEADER) $fed $cell $ports $feeds \
            [dict get $sources $feed] $loads]
        close $fd
        lappend dirs $dir
    }
    ::jobs::run $dirs farbit.sp farbit.log 3

    set runs {}
    foreach feed {ends left grid} dir $dirs {
        lappend runs $feed [measures [::jobs::read_file [file join $dir farbit.log]]]
    }
    puts [report $runs $table]
    puts [join $places \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::farbit::main} message]} {
        puts stderr $message
        exit 1
    }
}
