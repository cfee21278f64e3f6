# No row and no cell comes within the template's halo of a hard block
#
# Run as `openroad -exit -no_init flow/check_halo.tcl` from the project root
# with ODB set to the database.  The bank's NWell, pSD and ThickGateOx stay
# inside its outline, and the halo keeps the next row's own far enough, so a
# row or cell inside the halo is an error here, and so is a block without a
# hard block.

source template/hv_template.tcl
set halo [dict get [::ebtaper::template::load] bank halo]
if {![info exists ::env(ODB)] || ![file readable $::env(ODB)]} {
    puts "HALO FAIL: no database to read (set ODB)"
    exit 1
}
read_db $::env(ODB)
set block [ord::get_db_block]
set margin [ord::microns_to_dbu $halo]

# the hard blocks, each with its box grown by the halo
set blocks {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] eq "BLOCK"} {lappend blocks $inst}
}
if {[llength $blocks] == 0} {
    puts "HALO FAIL: the block has no hard block"
    exit 1
}

proc inside {box x1 y1 x2 y2} {
    expr {[$box xMin] < $x2 && [$box xMax] > $x1 && [$box yMin] < $y2 && [$box yMax] > $y1}
}

set near {}
foreach hard $blocks {
    set box [$hard getBBox]
    if {[$hard getPlacementStatus] ne "FIRM"} {
        lappend near "[$hard getName] is not fixed"
    }
    set x1 [expr {[$box xMin] - $margin}]
    set y1 [expr {[$box yMin] - $margin}]
    set x2 [expr {[$box xMax] + $margin}]
    set y2 [expr {[$box yMax] + $margin}]
    foreach row [$block getRows] {
        if {[inside [$row getBBox] $x1 $y1 $x2 $y2]} {
            lappend near "row [$row getName] within $halo um of [$hard getName]"
        }
    }
    foreach inst [$block getInsts] {
        if {$inst eq $hard} continue
        if {[inside [$inst getBBox] $x1 $y1 $x2 $y2]} {
            lappend near "[$inst getName] within $halo um of [$hard getName]"
        }
    }
}
if {[llength $near]} {
    foreach line $near {puts "HALO NEAR $line"}
    puts "HALO FAIL: [llength $near] findings"
    exit 1
}
puts "HALO PASS: no row or cell within $halo um of [llength $blocks] hard block"
