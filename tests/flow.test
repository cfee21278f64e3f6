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

# The committed reports, quoted in the test block's notes, must be the ones
# the flow writes now.  They hold no date, path or run time, so every line
# is compared.
proc report_differences {committed written} {
    set committed [split [ebtest::slurp [ebtest::path flow $committed]] \n]
    set written [split [ebtest::slurp [ebtest::path build flow $written]] \n]
    set differences {}
    for {set i 0} {$i < max([llength $committed], [llength $written])} {incr i} {
        if {[lindex $committed $i] ne [lindex $written $i]} {
            lappend differences "line [expr {$i + 1}]: '[lindex $committed $i]' against '[lindex $written $i]'"
        }
    }
    list [expr {[llength $written] > 20}] [lrange $differences 0 2]
}

test flow-timing-report "the committed timing report equals the one the flow writes" -body {
    report_differences ebtaper_padctl_timing.rpt timing.rpt
} -result {1 {}}

test flow-bank-timing-report "the committed report of the paths through the bank equals the one the flow writes" -body {
    report_differences ebtaper_padctl_bank_timing.rpt bank_timing.rpt
} -result {1 {}}

# the bank's halo
proc check_halo {db} {
    set ::env(ODB) $db
    set result [ebtest::run openroad -exit -no_init [ebtest::path flow check_halo.tcl]]
    unset ::env(ODB)
    return $result
}

# A copy of the block with the bank moved by dy dbu, or with another status
proc bank_moved {name dy {status FIRM}} {
    set dir [ebtest::workdir $name]
    set script [file join $dir move.tcl]
    set fd [open $script w]
    puts $fd [list read_db $::odb]
    puts $fd [string map [list @DY@ $dy @STATUS@ $status @OUT@ [file join $dir moved.odb]] {
        set bank [[ord::get_db_block] findInst u_bank]
        lassign [$bank getOrigin] x y
        $bank setPlacementStatus PLACED
        $bank setOrigin $x [expr {$y + @DY@}]
        $bank setPlacementStatus @STATUS@
        puts "MOVED"
        write_db @OUT@
    }]
    close $fd
    lassign [ebtest::run openroad -exit -no_init $script] status output
    if {$status || ![string match "*MOVED*" $output]} {error "move failed: $output"}
    return [file join $dir moved.odb]
}

test flow-halo "the fixed bank is the halo from the first row above it, and no nearer" -body {
    lassign [check_halo $odb] status output
    list $status [regexp -line {^HALO PASS: no row or cell within 2.5 um of 1 hard block$} $output]
} -result {0 1}

test flow-halo-near "one grid step up into the halo fails, one step down passes; placed but not fixed fails" -body {
    lmap {dy status} {5 FIRM -5 FIRM 0 PLACED} {
        lassign [check_halo [bank_moved flow-halo-near $dy $status]] code output
        list $code [regexp -line {^HALO NEAR row ROW_\d+ within 2.5 um of u_bank$} $output] \
            [regexp -line {^HALO NEAR u_bank is not fixed$} $output]
    }
} -result {{1 1 0} {0 0 0} {1 0 1}}

test flow-halo-no-database "a missing database fails" -body {
    lassign [check_halo [ebtest::path build tests flow-none.odb]] status output
    list $status [string match "*HALO FAIL: no database to read*" $output]
} -result {1 1}

cleanupTests
