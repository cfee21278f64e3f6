package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set odb [ebtest::path build flow ebtaper_padctl.odb]

proc check_rows {db} {
    set ::env(ODB) $db
    set result [ebtest::run openroad -exit -no_init [ebtest::path flow check_rows.tcl]]
    unset ::env(ODB)
    return $result
}

# A copy of the block with one instance of master removed: the first one, or
# the one with the largest x
proc without {name master which} {
    set dir [ebtest::workdir $name]
    set script [file join $dir cut.tcl]
    set fd [open $script w]
    puts $fd [list read_db $::odb]
    puts $fd [string map [list @MASTER@ $master @WHICH@ $which @OUT@ [file join $dir cut.odb]] {
        set chosen ""
        foreach inst [[ord::get_db_block] getInsts] {
            if {[[$inst getMaster] getName] ne "@MASTER@"} continue
            if {$chosen eq "" || ("@WHICH@" eq "last"
                    && [[$inst getBBox] xMin] > [[$chosen getBBox] xMin])} {
                set chosen $inst
            }
            if {"@WHICH@" eq "first"} break
        }
        if {$chosen eq ""} {error "no instance of @MASTER@"}
        puts "CUT [$chosen getName]"
        odb::dbInst_destroy $chosen
        write_db @OUT@
    }]
    close $fd
    lassign [ebtest::run openroad -exit -no_init $script] status output
    if {$status || ![string match "*CUT *" $output]} {error "cut failed: $output"}
    return [file join $dir cut.odb]
}

test flow-rows "every site of the routed block is filled" -body {
    lassign [check_rows $odb] status output
    list $status [regexp -line {^ROWS PASS: every site of 4 rows is filled$} $output]
} -result {0 1}

test flow-fill-removed "one fill cell removed leaves a gap" -body {
    lassign [check_rows [without flow-fill-removed ebtaper_fill_1 first]] status output
    list $status [regexp -line {^ROWS GAP ROW_\d+: gap from \d+ to \d+ before } $output] \
        [regexp -line {^ROWS FAIL: 1 gaps in 4 rows$} $output]
} -result {1 1 1}

test flow-end-removed "an end cap removed at a row end leaves a gap" -body {
    lassign [check_rows [without flow-end-removed ebtaper_endcap last]] status output
    list $status [regexp -line {^ROWS GAP ROW_\d+: gap from \d+ to \d+ at the row end$} $output]
} -result {1 1}

test flow-no-database "a missing database fails" -body {
    lassign [check_rows [ebtest::path build tests flow-none.odb]] status output
    list $status [string match "*ROWS FAIL: no database to read*" $output]
} -result {1 1}

# The committed report, quoted in the test block's notes, must be the one the
# flow writes now.  The report holds no date, path or run time, so every line
# is compared.
test flow-timing-report "the committed timing report equals the one the flow writes" -body {
    set committed [split [ebtest::slurp [ebtest::path flow ebtaper_padctl_timing.rpt]] \n]
    set written [split [ebtest::slurp [ebtest::path build flow timing.rpt]] \n]
    set differences {}
    for {set i 0} {$i < max([llength $committed], [llength $written])} {incr i} {
        if {[lindex $committed $i] ne [lindex $written $i]} {
            lappend differences "line [expr {$i + 1}]: '[lindex $committed $i]' against '[lindex $written $i]'"
        }
    }
    list [expr {[llength $written] > 20}] [lrange $differences 0 2]
} -result {1 {}}

cleanupTests
