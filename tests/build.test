package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cells {ebtaper_inv_1 ebtaper_inv_2 ebtaper_inv_4 ebtaper_inv_8
           ebtaper_nand2_1 ebtaper_nor2_1 ebtaper_dlhrq_1 ebtaper_tiehi ebtaper_tielo ebtaper_tap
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
set track [dict get $::ebtaper::template::base tracks metal1]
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

cleanupTests
