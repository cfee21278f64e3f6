package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cells {ebtaper_inv_1 ebtaper_inv_2 ebtaper_inv_4 ebtaper_inv_8
           ebtaper_nand2_1 ebtaper_nor2_1 ebtaper_nand3_1 ebtaper_a21oi_1 ebtaper_buf_1
           ebtaper_dlhrq_1 ebtaper_tiehi ebtaper_tielo ebtaper_tap
           ebtaper_fill_1 ebtaper_fill_2 ebtaper_endcap}

# First record of a GDS stream: HEADER, 6 bytes long
proc gds_ok {file cell} {
    set fd [open $file rb]
    set data [read $fd]
    close $fd
    binary scan $data SS length type
    return [expr {$length == 6 && $type == 0x0002
                  && [string first $cell $data] >= 0}]
}

# LEF SIZE and the rail rectangles of one macro: {width height vdd vss}
proc lef_box {file} {
    set text [ebtest::slurp $file]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $text -> width height]} {
        error "no SIZE in $file"
    }
    set rails {}
    foreach net {VDD VSS} {
        if {![regexp "PIN $net\n.*?END $net" $text block]} {
            error "no pin $net in $file"
        }
        set widest {}
        foreach {- x1 y1 x2 y2} [regexp -all -inline \
                {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $block] {
            if {$x1 == 0 && $x2 == $width} {set widest [list $y1 $y2]}
        }
        if {$widest eq ""} {error "no full-width rail $net in $file"}
        lappend rails $widest
    }
    return [list $width $height {*}$rails]
}

foreach cell $cells {
    test build-$cell "$cell: completion marker and GDS" -body {
        set log [ebtest::slurp [ebtest::path build log $cell.magic.log]]
        list [regexp -line "^EBTAPER LAYOUT DONE $cell\$" $log] \
            [gds_ok [ebtest::path build gds $cell.gds] $cell]
    } -result {1 1}
}

test build-error "a layout script that errors makes make fail" -body {
    set work [ebtest::workdir build-error]
    lassign [ebtest::run make -C [ebtest::path] BUILD=$work \
        CELLS_DIR=tests/cases/cells $work/gds/ebtaper_broken.gds] status output
    list $status [string match "*layout: ebtaper_broken: no completion marker*" $output] \
        [string match "*leaves the oxide inset*" $output] \
        [file exists $work/gds/ebtaper_broken.gds]
} -result {1 1 1 0}

test build-no-gds "a marker without a GDS makes make fail" -body {
    set work [ebtest::workdir build-no-gds]
    lassign [ebtest::run make -C [ebtest::path] BUILD=$work \
        CELLS_DIR=tests/cases/cells $work/gds/ebtaper_nogds.gds] status output
    list $status [string match "*layout: ebtaper_nogds: no GDS written*" $output]
} -result {1 1}

test build-no-script "a cell without a layout script makes make fail" -body {
    set work [ebtest::workdir build-no-script]
    lassign [ebtest::run make -C [ebtest::path] BUILD=$work \
        $work/gds/ebtaper_missing.gds] status output
    list $status [string match "*No rule to make target*" $output]
} -result {1 1}

test build-no-schematic "a missing schematic fails the CDL step" -body {
    set work [ebtest::workdir build-no-schematic]
    lassign [ebtest::run tclsh [ebtest::path tools cdl.tcl] ebtaper_missing \
        [ebtest::path tests cases missing.sch] $work/cdl/ebtaper_missing.cdl] status output
    list $status [string match "cdl: xschem *" $output]
} -result {1 1}

# Every layout script takes the row height from the template: with one more
# Metal1 track the cell box and the rails move up by exactly that
set tall [ebtest::workdir build-tall]
set template [ebtest::slurp [ebtest::path template hv_template.tcl]]
source [ebtest::path template hv_template.tcl]
set height [dict get $::ebtaper::template::base site height]
set track [dict get $::ebtaper::template::base tracks metal1 pitch]
set rail [dict get $::ebtaper::template::base rail width]
set taller [format %.3f [expr {$height + $track}]]
set edited [regsub "height $height\\M" $template "height $taller"]

test build-tall-copy "the taller copy of the template differs in its height" -body {
    expr {$edited ne $template}
} -result 1

set fd [open $tall/hv_template.tcl w]
puts -nonewline $fd $edited
close $fd

foreach cell $cells {
    test build-tall-$cell "$cell follows a row one Metal1 track taller" -body {
        set env(EBTAPER_TEMPLATE) $tall/hv_template.tcl
        lassign [ebtest::run tclsh [ebtest::path tools layout.tcl] $cell \
            [ebtest::path cells $cell $cell.tcl] $tall] status output
        unset env(EBTAPER_TEMPLATE)
        if {$status} {error $output}
        lassign [lef_box [ebtest::path build lef $cell.lef]] w0 h0
        lassign [lef_box $tall/lef/$cell.lef] w h vdd vss
        set half [expr {$rail / 2.0}]
        list [expr {$w == $w0}] [expr {abs($h0 - $height) < 1e-6}] \
            [expr {abs($h - $taller) < 1e-6}] \
            [expr {abs([lindex $vdd 0] - ($taller - $half)) < 1e-6
                   && abs([lindex $vdd 1] - ($taller + $half)) < 1e-6}] \
            [expr {abs([lindex $vss 0] + $half) < 1e-6
                   && abs([lindex $vss 1] - $half) < 1e-6}]
    } -result {1 1 1 1 1}
}

# The slice, built from the row cells' GDS
set slice ebtaper_slice
set slice_script [ebtest::path slice $slice.tcl]

test build-slice "the slice: completion marker and GDS" -body {
    set log [ebtest::slurp [ebtest::path build log $slice.magic.log]]
    list [regexp -line "^EBTAPER LAYOUT DONE $slice\$" $log] \
        [gds_ok [ebtest::path build gds $slice.gds] $slice]
} -result {1 1}

# Merged layers of a slice GDS, from a KLayout script: name -> values
proc slice_layers {gds} {
    lassign [ebtest::run klayout -b -rd gds=$gds -r [ebtest::path tests cases slice_layers.py]] status output
    if {$status} {error "klayout: $output"}
    set layers {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.+)$} $line -> name value]} {dict set layers $name $value}
    }
    if {![dict exists $layers bbox]} {error "no layers in the output: $output"}
    return $layers
}

# Within 1 nm
proc near {a b} {expr {abs($a - $b) < 1e-3}}

set template_now [::ebtaper::template::load]
set pitch [dict get $template_now slice width]
set y0 [expr {$rail / 2.0}]
set slice_height [expr {$y0 + $height + [dict get $template_now nwell above_top]}]

test build-slice-outline "every shape lies inside the pad pitch and the row with its NWell" -body {
    lassign [dict get [slice_layers [ebtest::path build gds $slice.gds]] bbox] x1 y1 x2 y2
    list [near $x1 0] [near $y1 0] [near $x2 $pitch] [near $y2 $slice_height]
} -result {1 1 1 1}

test build-slice-oxide "ThickGateOx is one box over the row from edge to edge" -body {
    set layers [slice_layers [ebtest::path build gds $slice.gds]]
    lassign [dict get $layers thickox_0] x1 y1 x2 y2 corners
    list [dict get $layers thickox_pieces] [near $x1 0] [near $y1 $y0] [near $x2 $pitch] \
        [near $y2 [expr {$y0 + $height}]] $corners
} -result {1 1 1 1 1 4}

test build-slice-well-psd "NWell spans the slice, and pSD over it reaches both edges" -body {
    set layers [slice_layers [ebtest::path build gds $slice.gds]]
    lassign [dict get $layers nwell_0] nx1 - nx2
    set left 0
    set right 0
    for {set k 0} {$k < [dict get $layers psd_pieces]} {incr k} {
        lassign [dict get $layers psd_$k] x1 y1 x2 y2
        if {$y2 < $y0 + $height - 1e-3} continue
        if {[near $x1 0]} {incr left}
        if {[near $x2 $pitch]} {incr right}
    }
    list [dict get $layers nwell_pieces] [near $nx1 0] [near $nx2 $pitch] $left $right
} -result {1 1 1 1 1}

# A build of the slice in its own folder from copies of the row cells'
# views, with the environment given; returns {status output}
proc slice_build {work args} {
    foreach folder {gds lef} {
        file mkdir $work/$folder
        foreach file [glob -directory [ebtest::path build $folder] ebtaper_*] {
            if {![string match *slice* $file]} {file copy -force $file $work/$folder}
        }
    }
    foreach {name value} $args {set ::env($name) $value}
    set result [ebtest::run tclsh [ebtest::path tools layout.tcl] ebtaper_slice $::slice_script $work]
    foreach {name value} $args {unset ::env($name)}
    return $result
}

# Instances of each cell in a slice GDS: cell -> count
proc slice_cells {gds} {
    lassign [ebtest::run klayout -b -rd gds=$gds -r [ebtest::path tests cases slice_cells.py]] status output
    if {$status} {error "klayout: $output"}
    return [string map {\n " "} [string trim $output]]
}

test build-slice-sizes "three X8 on PGATE give three X8 instances in that chain, without an edit" -body {
    set work [ebtest::workdir build-slice-sizes]
    set sizes [ebtest::slurp [ebtest::path slice sizes.tcl]]
    set sizes [string map {"{ebtaper_inv_8 2}" "{ebtaper_inv_8 3}"} $sizes]
    set fd [open $work/sizes.tcl w]
    puts -nonewline $fd $sizes
    close $fd
    lassign [slice_build $work EBTAPER_SIZES $work/sizes.tcl] status output
    if {$status} {error $output}
    set counts [slice_cells $work/gds/ebtaper_slice.gds]
    list [dict get $counts ebtaper_inv_8] [dict get [slice_cells [ebtest::path build gds $slice.gds]] ebtaper_inv_8]
} -result {4 3}

test build-slice-edge "a slice width that is no whole number of sites inside its edges fails" -body {
    set work [ebtest::workdir build-slice-edge]
    set edge [dict get $::ebtaper::template::base slice edge]
    set edited [regsub "edge $edge\\M" $template "edge [expr {$edge + 0.01}]"]
    if {$edited eq $template} {error "the template copy is unchanged"}
    set fd [open $work/hv_template.tcl w]
    puts -nonewline $fd $edited
    close $fd
    lassign [slice_build $work EBTAPER_TEMPLATE $work/hv_template.tcl] status output
    list $status [string match "*is not 166 sites and two edges of 0.17 um*" $output] \
        [file exists $work/gds/ebtaper_slice.gds]
} -result {1 1 0}

test build-slice-no-cell "a slice whose row cells are not built fails" -body {
    set work [ebtest::workdir build-slice-no-cell]
    file mkdir $work/gds $work/lef
    lassign [ebtest::run tclsh [ebtest::path tools layout.tcl] ebtaper_slice $slice_script $work] status output
    list $status [string match "*no GDS of ebtaper_*" $output]
} -result {1 1}

# LEF pin reader of the drawing procedures
source [ebtest::path cells hv_draw.tcl]

test build-lef-pins "the reader gives the Metal1 rects of each pin and the size" -body {
    set lef [::hv::lef_pins [ebtest::path lef ebtaper_nand2_1.lef] ebtaper_nand2_1]
    list [dict get $lef size] [dict get $lef pins A] [llength [dict get $lef pins Y]]
} -result {{2.880 7.560} {{1.560 2.940 1.820 3.780}} 3}

test build-lef-pins-bad "a missing file, a missing macro and a garbled RECT fail" -body {
    set work [ebtest::workdir build-lef-pins-bad]
    set text [ebtest::slurp [ebtest::path lef ebtaper_inv_1.lef]]
    set fd [open $work/garbled.lef w]
    puts -nonewline $fd [regsub {RECT 0.680 2.940} $text {RECT 0.680 2.9x0}]
    close $fd
    lmap call [list [list $work/none.lef ebtaper_inv_1] \
                   [list [ebtest::path lef ebtaper_inv_1.lef] ebtaper_inv_9] \
                   [list $work/garbled.lef ebtaper_inv_1]] {
        list [catch {::hv::lef_pins {*}$call} message] $message
    }
} -match glob -result {{1 {lef: */none.lef is missing}} {1 {lef: no macro ebtaper_inv_9 with a SIZE in *}} {1 {lef: garbled RECT in ebtaper_inv_1 of *garbled.lef: RECT 0.680 2.9x0 *}}}

cleanupTests
