# Every site of every row is covered by an instance, or the block fails
#
# Run as `openroad -exit -no_init flow/check_rows.tcl` with ODB set to the
# database.  A gap between cells leaves ThickGateOx and NWell open, which the
# kit's deck fails, so a gap is an error here.

if {![info exists ::env(ODB)] || ![file readable $::env(ODB)]} {
    puts "ROWS FAIL: no database to read (set ODB)"
    exit 1
}
read_db $::env(ODB)
set block [ord::get_db_block]
set rows [$block getRows]
if {[llength $rows] == 0} {
    puts "ROWS FAIL: the block has no rows"
    exit 1
}

# instance spans by row bottom
foreach inst [$block getInsts] {
    set box [$inst getBBox]
    lappend spans([$box yMin]) [list [$box xMin] [$box xMax] [$inst getName]]
}

set gaps {}
foreach row $rows {
    set box [$row getBBox]
    set x [$box xMin]
    set y [$box yMin]
    set end [$box xMax]
    set list [expr {[info exists spans($y)] ? $spans($y) : {}}]
    foreach span [lsort -integer -index 0 $list] {
        lassign $span x1 x2 name
        if {$x2 <= [$box xMin] || $x1 >= $end} continue
        if {$x1 > $x} {lappend gaps "[$row getName]: gap from $x to $x1 before $name"}
        if {$x2 > $x} {set x $x2}
    }
    if {$x < $end} {lappend gaps "[$row getName]: gap from $x to $end at the row end"}
}

if {[llength $gaps]} {
    foreach gap $gaps {puts "ROWS GAP $gap"}
    puts "ROWS FAIL: [llength $gaps] gaps in [llength $rows] rows"
    exit 1
}
puts "ROWS PASS: every site of [llength $rows] rows is filled"
