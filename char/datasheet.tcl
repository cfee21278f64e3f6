#!/usr/bin/env tclsh
# Datasheet pages.  Each cell of the library, the slice and the bank gets one
# Markdown page of at most 70 lines, written from the views that make has
# just built (Liberty, LEF), the fan-out study and the specification's
# figures in char/results; nothing on a page is measured anew, and a page
# that would need more lines fails rather than drop a row.
#
# usage: tclsh char/datasheet.tcl OUTDIR ?CELL ...?

set here [file dirname [file normalize [info script]]]
source [file join $here jobs.tcl]
source [file join $here liberty_reader.tcl]
source [file join $here .. tools tracks.tcl]

namespace eval ::datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limit 70

    # corners in the order the pages show them; the typical one first
    variable corners {typ_3p30V_25C slow_3p00V_25C}

    # input slews (ns) of the timing tables on a page
    variable slews {0.06 0.35}

    # the kit's nearest 1.2 V cell
    variable kit {
        ebtaper_inv_1 sg13g2_inv_1 ebtaper_inv_2 sg13g2_inv_2 ebtaper_inv_4 sg13g2_inv_4
        ebtaper_inv_8 sg13g2_inv_8 ebtaper_nand2_1 sg13g2_nand2_1 ebtaper_nor2_1 sg13g2_nor2_1
        ebtaper_nand3_1 sg13g2_nand3_1 ebtaper_a21oi_1 sg13g2_a21oi_1 ebtaper_buf_1 sg13g2_buf_1
        ebtaper_dlhrq_1 sg13g2_dlhrq_1 ebtaper_tiehi sg13g2_tiehi ebtaper_tielo sg13g2_tielo
        ebtaper_fill_1 sg13g2_fill_1 ebtaper_fill_2 sg13g2_fill_2
    }

    # gate of the fan-out study: cell -> {kind name}
    variable study {
        ebtaper_inv_1 {gates inv} ebtaper_nand2_1 {gates nand2} ebtaper_nor2_1 {gates nor2}
        ebtaper_nand3_1 {gates nand3} ebtaper_a21oi_1 {gates a21oi}
        ebtaper_inv_2 {drives inv_2} ebtaper_inv_4 {drives inv_4} ebtaper_inv_8 {drives inv_8}
    }

    # specification rows that a block's page gives
    variable spec_rows {
        ebtaper_slice {taper_pgate_error taper_ngate_error pgate_delay ngate_delay break_before_make
            power_up_off}
        ebtaper_bank2 {taper_pgate_error taper_ngate_error pgate_delay ngate_delay break_before_make
            power_up_off bank_far_bit}
    }

    variable about {
        ebtaper_inv_1 "Inverter of unit drive, the reference of the library's logical effort: its\
            input capacitance is one unit and its slope at the typical corner is the delay unit tau."
        ebtaper_inv_2 "Inverter of twice ebtaper_inv_1's drive, ebtaper_inv_1's devices folded into\
            two fingers; a taper stage of the slice."
        ebtaper_inv_4 "Inverter of four times ebtaper_inv_1's drive in four fingers; a taper stage of\
            the slice."
        ebtaper_inv_8 "Inverter of eight times ebtaper_inv_1's drive in eight fingers, the largest\
            taper stage; larger stages are repeated instances of it."
        ebtaper_nand2_1 "Two-input NAND with the series nmos widened, so that each input's worst drive\
            is close to ebtaper_inv_1's."
        ebtaper_nor2_1 "Two-input NOR with the series pmos widened, so that each input's worst drive\
            is close to ebtaper_inv_1's."
        ebtaper_nand3_1 "Three-input NAND with the series nmos and the pmos widened, so that each\
            input's worst drive is close to ebtaper_inv_1's."
        ebtaper_a21oi_1 "AND-OR-invert, Y = !((A1 & A2) | B1), with every device in two fingers and\
            the series stacks widened, so that each input's worst drive is close to ebtaper_inv_1's."
        ebtaper_buf_1 "Buffer of two inverters, the second ebtaper_inv_1's devices and the first\
            smaller, so that synthesis can map onto the library."
        ebtaper_dlhrq_1 "Latch with an active-low clear: Q follows D while GATE is high and holds when\
            GATE falls, and RESET_B low clears Q whatever GATE does."
        ebtaper_tiehi "Constant high for an unused input, the output driven through a pmos whose gate\
            is held low."
        ebtaper_tielo "Constant low for an unused input, the output driven through an nmos whose gate\
            is held high."
        ebtaper_tap "NWell and substrate ties, strapped to the rails; a row needs one at least every\
            36 um, since the leaf cells carry no ties."
        ebtaper_fill_1 "One site of rails, NWell, ThickGateOx and the pSD hint, so that a filled row\
            has no gap."
        ebtaper_fill_2 "Two sites of rails, NWell, ThickGateOx and the pSD hint, so that a filled row\
            has no gap."
        ebtaper_endcap "One site that closes a row, carrying the rails, NWell and ThickGateOx to the\
            row's end."
        ebtaper_slice "Pad control at the pitch of the kit's sg13g2_io ring. A latch with clear stores\
            the pad's output enable, NAND2 and NOR2 gate the data, and two taper chains predrive the\
            gates of an external output driver into 0.42 pF (PGATE) and 0.15 pF (NGATE)."
        ebtaper_bank2 "Two slices abutted at the pad pitch between two end caps, each slice's pins a bit\
            of a bus; macro/tiler.tcl tiles the N of a pad side the same way."
    }
}

# Helpers

proc ::datasheet::fail {message} {error "datasheet: $message"}

# A number with four significant digits, without exponent for the usual range
proc ::datasheet::num {value} {
    if {$value == 0} {return 0}
    set digits [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

# The corner of a Liberty file, from its default operating conditions
proc ::datasheet::corner_of {library file} {
    set corner [lindex [::libreader::attributes $library default_operating_conditions] end]
    if {$corner eq ""} {fail "$file names no default operating conditions"}
    return $corner
}

# The cell's group of a library, or of the bus-free pins of a block
proc ::datasheet::cell_group {library name file} {
    set cells [::libreader::named $library cell $name]
    if {[llength $cells] != 1} {fail "$file has no cell $name"}
    return [lindex $cells 0]
}

# Pins of a cell, buses counted as one: list of {name direction group}
proc ::datasheet::pins {cell} {
    set result {}
    foreach item [dict get $cell items] {
        if {[dict get $item kind] ne "group" || [dict get $item type] ni {pin bus}} continue
        set direction [lindex [::libreader::attributes $item direction] end]
        if {$direction eq ""} {fail "pin [::libreader::name $item] has no direction"}
        foreach name [dict get $item args] {
            lappend result [list $name $direction $item]
        }
    }
    return $result
}

# A table's value at one point of its axes
# A table's axes and rows, or an error that names the table
proc ::datasheet::read_table {library table} {
    if {[catch {::libreader::table $library $table} data]} {
        fail "a [dict get $table type] table of [::libreader::name $table] cannot be read: $data"
    }
    return $data
}

proc ::datasheet::point {library table slew {load ""}} {
    set data [read_table $library $table]
    set rows [dict get $data rows]
    set indexes [dict get $data indexes]
    set at {}
    foreach variable [dict get $data variables] index $indexes {
        set want [expr {[string match *transition* $variable] || [string match *pulse* $variable]
            || $variable eq "related_pin_transition" || $variable eq "constrained_pin_transition"
            ? $slew : $load}]
        # a one-point axis, as the slice's constraints at 0.35 ns, is read
        # at its point whatever the page asks
        set i [lsearch -real $index $want]
        if {$i < 0} {
            set i [expr {[llength $index] == 1 ? 0 : -1}]
        }
        if {$i < 0} {fail "$want is no point of $variable in [::libreader::name $table]"}
        lappend at $i
    }
    if {[llength $at] == 1} {return [lindex $rows 0 [lindex $at 0]]}
    return [lindex $rows {*}$at]
}

# The tables of a kind in a group: dict of table type to group
proc ::datasheet::tables {group types} {
    set result {}
    foreach type $types {
        set found [::libreader::groups $group $type]
        if {[llength $found] > 1} {fail "[llength $found] $type tables in one group"}
        if {[llength $found]} {dict set result $type [lindex $found 0]}
    }
    return $result
}

# Least and greatest leakage state: {least when greatest when} in pW
proc ::datasheet::leakage_range {cell} {
    set least ""
    set greatest ""
    foreach group [::libreader::groups $cell leakage_power] {
        set value [lindex [::libreader::attributes $group value] end]
        set when [lindex [::libreader::attributes $group when] end]
        if {![::libreader::number $value]} {fail "a leakage state has the value '$value'"}
        if {$least eq "" || $value < [lindex $least 0]} {set least [list $value $when]}
        if {$greatest eq "" || $value > [lindex $greatest 0]} {set greatest [list $value $when]}
    }
    if {$least eq ""} {
        set value [lindex [::libreader::attributes $cell cell_leakage_power] end]
        if {$value eq ""} {return ""}
        return [list $value "" $value ""]
    }
    return [concat $least $greatest]
}

# The slowest corner: the one whose reference delay is the greatest
proc ::datasheet::slowest {delays} {
    set worst ""
    dict for {corner delay} $delays {
        if {$worst eq "" || $delay > [dict get $delays $worst]} {set worst $corner}
    }
    if {$worst eq ""} {fail "no corner to choose the slowest from"}
    return $worst
}

# Truth table of Liberty functions over variables: list of rows of 0/1
proc ::datasheet::truth {variables functions} {
    set rows {}
    set count [llength $variables]
    for {set n 0} {$n < (1 << $count)} {incr n} {
        set row {}
        foreach variable $variables {
            lappend row [expr {($n >> ($count - 1 - [llength $row])) & 1}]
        }
        foreach function $functions {
            set expression $function
            foreach variable $variables bit [lrange $row 0 [expr {$count - 1}]] {
                regsub -all "\\m$variable\\M" $expression $bit expression
            }
            set expression [string map {& && | ||} $expression]
            if {![regexp {^[01!&|() ]+$} $expression] || [catch {expr $expression} value]} {
                fail "function '$function' cannot be read"
            }
            lappend row [expr {$value ? 1 : 0}]
        }
        lappend rows $row
    }
    return $rows
}

# Variables of Liberty functions, inputs first in the order given
proc ::datasheet::variables {functions inputs} {
    set found {}
    foreach function $functions {
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
            if {$name ni $found} {lappend found $name}
        }
    }
    set ordered [lmap input $inputs {expr {$input in $found ? $input : [continue]}}]
    return [concat $ordered [lmap name $found {expr {$name in $ordered ? [continue] : $name}}]]
}

# A leakage state's condition in words, if the Liberty gives one
proc ::datasheet::state {when} {
    return [expr {$when eq "" ? "" : " (`$when`)"}]
}

# Markdown table
proc ::datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {lappend lines "| [join $row { | }] |"}
    return $lines
}

# Sources of a page

# Libraries of every corner for a cell, from read ones {file library ...}:
# dict corner -> {library file}, in the order given
proc ::datasheet::libraries {read name} {
    set result {}
    foreach {file library} $read {
        if {![llength [::libreader::named $library cell $name]]} continue
        set corner [corner_of $library $file]
        if {[dict exists $result $corner]} {fail "two Liberty files hold $name at $corner"}
        dict set result $corner [list $library $file]
    }
    return $result
}

proc ::datasheet::read_text {file} {
    if {[catch {::jobs::read_file $file} text]} {fail $text}
    return $text
}

# The study's figures as a dict, read like the sizing script reads them
proc ::datasheet::study {file} {
    set text [read_text $file]
    set data [regsub -all -line {^\s*#.*$} $text ""]
    if {[catch {dict size $data}]} {fail "$file is no dict"}
    return $data
}

# The specification's figures: dict row -> corner -> {value unit}
proc ::datasheet::spec_figures {file} {
    set text [read_text $file]
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line] || [string match row,* $line]} continue
        set fields [split $line ,]
        if {[llength $fields] < 4 || ![::libreader::number [lindex $fields 2]]} {
            fail "garbled line of $file: $line"
        }
        lassign $fields row corner value unit
        dict set result $row $corner [list $value $unit]
    }
    if {![dict size $result]} {fail "$file holds no figure"}
    return $result
}

# Limits of the specification's rows: dict row -> {max unit about}
proc ::datasheet::spec_limits {file} {
    set text [read_text $file]
    set result {}
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} continue
        set max ""
        set unit ""
        regexp -line {^max\s*=\s*(\S+)} $block -> max
        regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
        dict set result $name [list $max $unit [regexp -line {^stretch\s*=\s*true} $block]]
    }
    return $result
}

# Sections of a page

# Arcs of a cell's outputs: list of {output input type group}; main arcs
# have delay tables, the rest of the cell's timing groups are checks
proc ::datasheet::arcs {cell} {
    set result {}
    foreach pin [pins $cell] {
        lassign $pin name direction group
        foreach timing [::libreader::groups $group timing] {
            set related [lindex [::libreader::attributes $timing related_pin] end]
            set type [lindex [::libreader::attributes $timing timing_type] end]
            if {$type eq ""} {set type combinational}
            lappend result [list $name $related $type $timing]
        }
    }
    return $result
}

proc ::datasheet::delay_arc {arc} {
    return [dict size [tables [lindex $arc 3] {cell_rise cell_fall}]]
}

# Main arcs of a page: every delay arc of a row cell, D to the outputs of a
# block
proc ::datasheet::main_arcs {name cell block} {
    set result {}
    foreach arc [arcs $cell] {
        if {![delay_arc $arc]} continue
        if {$block && [lindex $arc 1] ne "D"} continue
        lappend result $arc
    }
    return $result
}

# The pin table
proc ::datasheet::pin_rows {cells corners macro} {
    set first [dict get $cells [lindex $corners 0]]
    set rows {}
    foreach pin [pins $first] {
        lassign $pin name direction group
        set function [lindex [::libreader::attributes $group function] end]
        set shown [expr {[dict get $group type] eq "bus" ? "$name\[k\]" : $name}]
        set row [list $shown $direction [expr {$function eq "" ? "" : "`$function`"}]]
        foreach corner $corners {
            set found [lsearch -index 0 -inline [pins [dict get $cells $corner]] $name]
            set capacitance [lindex [::libreader::attributes [lindex $found 2] capacitance] end]
            lappend row [expr {$capacitance eq "" ? "" : [num [expr {$capacitance * 1000}]]}]
        }
        lappend row [lef_layers $macro [expr {[dict get $group type] eq "bus" ? "$name\[0\]" : $name}]]
        lappend rows $row
    }
    set supplies {}
    dict for {pin data} [dict get $macro pins] {
        if {[dict get $data use] in {power ground}} {lappend supplies $pin [dict get $data use]}
    }
    if {[dict size $supplies]} {
        set row [list [join [dict keys $supplies] " / "] [join [dict values $supplies] " / "] \
            [join [lmap use [dict values $supplies] {expr {$use eq "power" ? "3.3 V" : "0 V"}}] " / "]]
        foreach corner $corners {lappend row ""}
        lappend row [join [lsort -unique [lmap pin [dict keys $supplies] {lef_layers $macro $pin}]] " / "]
        lappend rows $row
    }
    return $rows
}

# Metal layers of a LEF pin
proc ::datasheet::lef_layers {macro pin} {
    if {![dict exists $macro pins $pin]} {fail "the LEF has no pin $pin"}
    set layers {}
    foreach rect [dict get $macro pins $pin rects] {
        set layer [lindex $rect 0]
        if {[string match Metal* $layer] && $layer ni $layers} {lappend layers $layer}
    }
    if {![llength $layers]} {fail "pin $pin has no metal in the LEF"}
    return [join $layers ", "]
}

# Delay and transition of a main arc at one corner, one row per edge with
# every slew and load
proc ::datasheet::timing_rows {library corner arc slews loads} {
    lassign $arc output input type timing
    set rows {}
    foreach edge {rise fall} {
        set found [tables $timing [list cell_$edge ${edge}_transition]]
        if {![dict exists $found cell_$edge]} continue
        if {![dict exists $found ${edge}_transition]} {fail "$input to $output has no ${edge}_transition"}
        set row [list $corner "$input to $output" $edge]
        foreach slew $slews {
            foreach load $loads {
                lappend row "[num [point $library [dict get $found cell_$edge] $slew $load]] /\
                    [num [point $library [dict get $found ${edge}_transition] $slew $load]]"
            }
        }
        lappend rows $row
    }
    return $rows
}

# The input pin that an arc or check belongs to: the constrained pin of a
# check, the related pin of a delay
proc ::datasheet::check_pin {arc} {
    lassign $arc output input type
    if {[regexp {setup|hold|recovery|removal|pulse} $type]} {return $output}
    return $input
}

# An arc or check in words
proc ::datasheet::arc_words {arc} {
    lassign $arc output input type
    switch -glob -- $type {
        setup_* - hold_* - recovery_* - removal_* {
            return "[lindex [split $type _] 0] to $input [lindex [split $type _] 1]"
        }
        min_pulse_width {return "width"}
        default {return "to $output"}
    }
}

# One point of an arc or check: its rise and fall values, ns
proc ::datasheet::one_point {library arc slew load} {
    lassign $arc output input type timing
    set values {}
    foreach kinds {{cell_rise cell_fall} {rise_constraint fall_constraint}} {
        foreach kind $kinds {
            set found [tables $timing [list $kind]]
            if {[dict exists $found $kind]} {
                lappend values [num [point $library [dict get $found $kind] $slew $load]]
            }
        }
    }
    if {![llength $values]} {fail "$input to $output ($type) has no table"}
    return [join $values /]
}

# Energy of a main arc's output switching, rise plus fall, fJ
proc ::datasheet::energy {library cell arc slew load} {
    lassign $arc output input
    set pin [lsearch -index 0 -inline [pins $cell] $output]
    set total 0
    set found 0
    foreach group [::libreader::related [lindex $pin 2] internal_power $input] {
        foreach kind {rise_power fall_power} {
            set tables [tables $group [list $kind]]
            if {![dict exists $tables $kind]} continue
            set total [expr {$total + [point $library [dict get $tables $kind] $slew $load]}]
            incr found
        }
    }
    if {!$found} {fail "$input to $output has no internal power"}
    return [expr {$total * 1000}]
}

# The loads of a main arc's tables that a page shows, pF: three of a row
# cell's seven, every one of a block's three
proc ::datasheet::arc_loads {library arc} {
    set found [tables [lindex $arc 3] {cell_rise cell_fall}]
    set data [read_table $library [lindex [dict values $found] 0]]
    set loads [lindex [dict get $data indexes] 1]
    switch -- [llength $loads] {
        3 {return $loads}
        7 {return [lmap i {1 3 5} {lindex $loads $i}]}
    }
    fail "a table of [lindex $arc 1] to [lindex $arc 0] has [llength $loads] loads, not 3 or 7"
}

# A load in pF as fF, as short as it is exact
proc ::datasheet::fF {load} {
    return [format %g [expr {$load * 1000}]]
}

proc ::datasheet::unit_words {unit} {
    return [expr {$unit eq "%" ? "%" : " $unit"}]
}

# Size beside the kit's nearest 1.2 V cell, a sentence
proc ::datasheet::size {name macro block context} {
    variable kit
    lassign [dict get $macro size] width height
    set text "It is $width x $height um ([num [expr {$width * $height}]] um²"
    if {!$block} {
        append text ", [expr {round($width / [dict get $context site])}] sites of ebtaper_hvsite"
    }
    append text ")"
    if {[dict exists $kit $name]} {
        set other [dict get $kit $name]
        set kit_macros [dict get $context kit_macros]
        if {![dict exists $kit_macros $other]} {fail "the kit's LEF has no $other"}
        lassign [dict get $kit_macros $other size] kit_width kit_height
        append text "; the kit's 1.2 V $other is $kit_width x $kit_height um\
            ([num [expr {$kit_width * $kit_height}]] um²)"
    }
    return "$text."
}

# Where a bank's bits lie, a sentence; nothing for another cell
proc ::datasheet::bits {name macro block context} {
    if {!$block || $name eq "ebtaper_slice"} {return ""}
    set width [lindex [dict get $macro size] 0]
    set pitch [dict get $context slice_width]
    set cap [dict get $context cap_width]
    set count [expr {int(round(($width - 2 * $cap) / $pitch))}]
    return " Bit k of every bus is slice k, from [format %g $cap] + [format %g $pitch] k um of the bank's left edge, under pad k\
        of the side (k from 0 to [expr {$count - 1}]); pads numbered the other way take bit [expr {$count - 1}] - k."
}

# One page: list of lines
proc ::datasheet::page {name context} {
    variable limit
    variable slews
    variable about
    variable kit
    variable study
    variable spec_rows

    if {![dict exists $about $name]} {fail "no description of $name"}
    set libs [libraries [dict get $context liberty] $name]
    set corners [dict keys $libs]
    if {![llength $corners] && [dict exists $study $name]} {fail "no Liberty file holds $name"}
    set cells {}
    dict for {corner entry} $libs {
        dict set cells $corner [cell_group [lindex $entry 0] $name [lindex $entry 1]]
    }
    set lef [dict get $context lef $name]
    set macros [::tracks::cells $lef]
    if {![dict exists $macros $name]} {fail "$lef has no macro $name"}
    set macro [dict get $macros $name]
    set block [expr {[dict get $macro class] eq "BLOCK"}]
    set typical [lindex $corners 0]
    set first [expr {[llength $corners] ? [dict get $cells $typical] : [dict create items {}]}]
    set library [expr {[llength $corners] ? [lindex [dict get $libs $typical] 0] : ""}]

    set lines [list "<!-- $name, written by char/datasheet.tcl from build/lib, build/lef and char/results; do not edit -->" \
        "# $name" "" "[string map {"  " " "} [dict get $about $name]] [size $name $macro $block $context][bits $name $macro $block $context]" "" \
        "!\[$name layout\]($name.png)" ""]

    # pins and function
    set header [list Pin Direction Function]
    foreach corner $corners {lappend header "C $corner (fF)"}
    lappend header "LEF layer"
    lappend lines "## Pins" "" {*}[table $header [pin_rows $cells $corners $macro]] ""
    set outputs {}
    foreach pin [pins $first] {
        lassign $pin pin_name direction group
        set function [lindex [::libreader::attributes $group function] end]
        if {$direction eq "output" && $function ne ""} {lappend outputs $pin_name $function}
    }
    set latch [concat [::libreader::groups $first latch] [::libreader::groups $first latch_bank]]
    if {[llength $outputs] && [dict size $outputs] <= 3} {
        set functions [dict values $outputs]
        set inputs [lmap pin [pins $first] {expr {[lindex $pin 1] eq "input" ? [lindex $pin 0] : [continue]}}]
        set variables [variables $functions $inputs]
        if {[llength $variables] > 3} {fail "$name has more than 3 variables in its functions"}
        lappend lines "## Function"
        if {![llength $latch]} {lappend lines ""}
        if {[llength $latch]} {
            set group [lindex $latch 0]
            set state [lindex [dict get $group args] 0]
            lappend lines "$state is the stored bit: it follows `[lindex [::libreader::attributes $group data_in] end]`\
                while `[lindex [::libreader::attributes $group enable] end]` is high and is cleared while\
                `[lindex [::libreader::attributes $group clear] end]` holds." ""
        }
        lappend lines {*}[table [concat $variables [dict keys $outputs]] [truth $variables $functions]] ""
    }

    # timing at the typical and the slowest corner
    set main [main_arcs $name $first $block]
    set delays {}
    foreach corner $corners {
        set arc [lindex [main_arcs $name [dict get $cells $corner] $block] 0]
        if {$arc eq ""} break
        set found [tables [lindex $arc 3] {cell_rise cell_fall}]
        set lib [lindex [dict get $libs $corner] 0]
        dict set delays $corner [point $lib [lindex [dict values $found] 0] [lindex $slews 0] \
            [lindex [arc_loads $lib $arc] 1]]
    }
    set shown $typical
    if {[llength $main]} {
        set slowest [slowest $delays]
        if {$slowest ne $typical} {lappend shown $slowest}
        # one header of loads where every arc has the same, else each arc's
        set loads [lsort -unique [lmap arc $main {arc_loads $library $arc}]]
        set header [list Corner Arc Edge]
        foreach slew $slews {
            foreach load [lindex $loads 0] k {1 2 3} {
                lappend header [expr {[llength $loads] == 1 ? "$slew ns, [fF $load] fF" : "$slew ns, load $k"}]
            }
        }
        set rows {}
        foreach corner $shown {
            set lib [lindex [dict get $libs $corner] 0]
            foreach arc [main_arcs $name [dict get $cells $corner] $block] {
                set arc_loads [arc_loads $lib $arc]
                foreach row [timing_rows $lib $corner $arc $slews $arc_loads] {
                    if {[llength $loads] > 1} {
                        lset row 1 "[lindex $row 1] ([join [lmap load $arc_loads {fF $load}] /] fF)"
                    }
                    lappend rows $row
                }
            }
        }
        set files [join [lmap corner $corners {file tail [lindex [dict get $libs $corner] 1]}] {, }]
        lappend lines "## Timing" "Delay / transition in ns at two input slews and three output loads, points of\
            the tables, at the typical and the slowest corner; every table is in $files." "" \
            {*}[table $header $rows] ""
        set others {}
        foreach arc [arcs $first] {
            if {$arc in $main} continue
            set pin [check_pin $arc]
            foreach corner $shown {
                set lib [lindex [dict get $libs $corner] 0]
                set index [lsearch -exact [lmap a [arcs [dict get $cells $corner]] {lrange $a 0 2}] [lrange $arc 0 2]]
                if {$index < 0} {fail "$corner has no [lrange $arc 0 2] arc"}
                set other [lindex [arcs [dict get $cells $corner]] $index]
                set load [expr {[delay_arc $other] ? [lindex [arc_loads $lib $other] 1] : ""}]
                dict lappend others $pin $corner "[arc_words $other] [one_point $lib $other [lindex $slews 0] $load]"
            }
        }
        set rows {}
        dict for {pin entries} $others {
            set row [list $pin]
            foreach corner $shown {
                lappend row [join [lmap {c text} $entries {expr {$c eq $corner ? $text : [continue]}}] "; "]
            }
            lappend rows $row
        }
        set others $rows
        if {[llength $others]} {
            set header [list "Other arcs and checks, rise / fall in ns at [lindex $slews 0] ns and the middle load, or at the only point of a one-point table" {*}$shown]
            lappend lines {*}[table $header $others] ""
        }
    }

    # power
    set rows {}
    foreach corner $corners {
        set range [leakage_range [dict get $cells $corner]]
        if {$range eq ""} continue
        lassign $range least least_when greatest greatest_when
        set row [list $corner "[num $least][state $least_when]" "[num $greatest][state $greatest_when]"]
        if {[llength $main]} {
            set lib [lindex [dict get $libs $corner] 0]
            set arc [lindex [main_arcs $name [dict get $cells $corner] $block] 0]
            lappend row [num [energy $lib [dict get $cells $corner] $arc [lindex $slews 0] \
                [lindex [arc_loads $lib $arc] 1]]]
        }
        lappend rows $row
    }
    set header {Corner "Leakage, least state (pW)" "Greatest state (pW)"}
    if {[llength $main]} {
        set arc [lindex $main 0]
        lappend header "[lindex $arc 1] to [lindex $arc 0] energy, rise + fall (fJ)"
    }
    if {[llength $rows]} {lappend lines "## Power" "" {*}[table $header $rows] ""}

    # logical effort
    if {[dict exists $study $name]} {
        lassign [dict get $study $name] kind gate
        set rows {}
        set results [dict get $context study]
        set inputs [expr {$kind eq "gates" ? [dict keys [dict get $results $typical ebtaper gates $gate]] : {A}}]
        foreach input $inputs {
            set row [list $input]
            foreach corner $corners {
                if {![dict exists $results $corner ebtaper $kind $gate]} {fail "the study has no $gate at $corner"}
                set figures [dict get $results $corner ebtaper $kind $gate]
                if {$kind eq "gates"} {set figures [dict get $figures $input]}
                lappend row [dict get $figures g] [dict get $figures p]
            }
            lappend rows $row
        }
        set header {Input}
        foreach corner $corners {lappend header "g $corner" "p $corner"}
        lappend lines "## Logical effort" "From the fan-out study (char/results/effort.tcl), in units of\
            ebtaper_inv_1's input capacitance and the corner's tau." "" {*}[table $header $rows] ""
    }

    # the specification's rows
    if {[dict exists $spec_rows $name]} {
        set figures [dict get $context spec]
        set limits [dict get $context limits]
        set rows {}
        foreach row [dict get $spec_rows $name] {
            if {![dict exists $limits $row]} {fail "the limits have no row $row"}
            lassign [dict get $limits $row] max unit stretch
            set entry [list $row "at most $max[unit_words $unit][expr {$stretch ? " (stretch)" : ""}]"]
            foreach corner $corners {
                if {![dict exists $figures $row $corner]} {fail "char/results/spec.csv has no $row at $corner"}
                lappend entry [lindex [dict get $figures $row $corner] 0]
            }
            lappend rows $entry
        }
        lappend lines "## Specification" "After extraction, from `make spec` (char/results/spec.csv)." "" \
            {*}[table [concat Row Limit $corners] $rows] ""
    }

    set lines [lrange $lines 0 end-1]
    if {[llength $lines] > $limit} {
        fail "$name's page needs [llength $lines] lines, more than $limit"
    }
    return $lines
}

# Everything the pages read, once: Liberty files in corner order, LEFs,
# the template's site, the kit's cells, the study and the specification
proc ::datasheet::context {cells liberty {spec ""}} {
    variable root
    set read {}
    foreach file $liberty {
        if {![file readable $file]} {fail "$file is missing"}
        lappend read $file [::libreader::read $file]
    }
    set lefs {}
    foreach cell [concat $cells ebtaper_slice ebtaper_endcap] {
        set lef [file join $root build lef $cell.lef]
        if {![file readable $lef]} {fail "$lef is missing"}
        dict set lefs $cell $lef
    }
    source [file join $root template hv_template.tcl]
    set template [::ebtaper::template::load]
    set kit_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set slice [dict get [::tracks::cells [dict get $lefs ebtaper_slice]] ebtaper_slice]
    set cap [dict get [::tracks::cells [dict get $lefs ebtaper_endcap]] ebtaper_endcap]
    return [dict create liberty $read lef $lefs site [dict get $template site width] \
        kit_macros [::tracks::cells $kit_lef] study [study [file join $root char results effort.tcl]] \
        spec [spec_figures [expr {$spec eq "" ? [file join $root char results spec.csv] : $spec}]] \
        limits [spec_limits [file join $root signoff ebtaper.limits.toml]] \
        slice_width [lindex [dict get $slice size] 0] cap_width [lindex [dict get $cap size] 0]]
}

proc ::datasheet::main {outdir names} {
    variable root
    variable corners
    set liberty {}
    foreach prefix {ebtaper ebtaper_slice ebtaper_bank2} {
        foreach corner $corners {
            lappend liberty [file join $root build lib ${prefix}_$corner.lib]
        }
    }
    set context [context $names $liberty]
    file mkdir $outdir
    foreach name $names {
        set lines [page $name $context]
        set fd [open [file join $outdir $name.md] w]
        puts $fd [join $lines \n]
        close $fd
        puts "wrote [file join $outdir $name.md], [llength $lines] lines"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/datasheet.tcl OUTDIR CELL ..."
        exit 2
    }
    if {[catch {::datasheet::main [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
