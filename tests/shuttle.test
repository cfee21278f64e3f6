package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path tools shuttle_drc.tcl]

proc case {name} {ebtest::slurp [ebtest::path tests cases $name]}

# the report database: markers counted per rule, in any order
test shuttle-markers "two markers of one rule and one of another; a described rule without markers is left out" -body {
    set found [::shuttle::markers [case shuttle_two_rules.lyrdb]]
    list [dict get $found markers] [dict get $found descriptions NW.b1]
} -result {{NW.b1 2 M1.j 1} {5.1.NW.b1 : Min. PWell width between NWell regions (different net) <= 1.8 um}}

test shuttle-markers-bad "no database, one cut short, a marker without a rule or of a rule not described fails" -body {
    set text [case shuttle_two_rules.lyrdb]
    lmap variant [list "<html></html>" [string range $text 0 end-30] \
            [string map {{<category>'M1.j'</category>} {}} $text] \
            [string map {{<category>'M1.j'</category>} {<category>'X.a'</category>}} $text] \
            [string map {{</item>
 </items>} {</items>}} $text]] {
        catch {::shuttle::markers $variant} message
        set message
    }
} -result {{shuttle: not a KLayout report database} {shuttle: the report database is cut short} {shuttle: a marker without a rule} {shuttle: a marker of rule X.a, which the database does not describe} {shuttle: a marker that does not close}}

# run_drc.py's own log
test shuttle-run-log "the decks started and the rules named, sorted" -body {
    ::shuttle::run_log [case shuttle_run.out]
} -result {decks {main antenna density} rules {M1.j NW.b1}}

test shuttle-run-log-bad "no deck, no end, a deck not completed, or violations without rules fail" -body {
    set text [case shuttle_run.out]
    lmap variant [list [regsub -all -line {^.*Running IHP.*$} $text {}] \
            [regsub -line {^.*Total DRC Run time.*$} $text {}] \
            [regsub -line {^.*Completed running Density checks.*$} $text {}] \
            [regsub -line {^.*Violated rules are.*$} $text {}]] {
        catch {::shuttle::run_log $variant} message
        set message
    }
} -result {{shuttle: run_drc.py started no deck} {shuttle: run_drc.py did not finish} {shuttle: the density deck did not complete} {shuttle: run_drc.py found violations and named no rule}}

test shuttle-run-log-clean "a run without violations names no rule" -body {
    dict get [::shuttle::run_log [regsub -all -line {^.*(Violat).*$} [case shuttle_run.out] {}]] rules
} -result {}

# the density deck's log
test shuttle-densities "density and both, one or the other bound" -body {
    ::shuttle::densities [case shuttle_density.txt]
} -result {Metal1 {24.16 35.00 60.00} GatPoly {21.60 15.00 {}} LBE {0.00 {} 20.00}}

test shuttle-window-rules "the window rules that the density log executed, sorted, others left out" -body {
    ::shuttle::window_rules "x : Executing rule M5Fil.k\nx : Executing rule M5.k\nx : Executing rule AFil.g3\nx : Executing rule M1Fil.h\n"
} -result {M1Fil.h M5Fil.k}

test shuttle-window-rules-bad "a log that names no window rule fails" -body {
    ::shuttle::window_rules "x : Executing rule M5.k\n"
} -returnCodes error -result {shuttle: the density log names no window rule}

test shuttle-area "the design's area from the density log; none, zero or a word fails" -body {
    list [::shuttle::design_area "x : Total area of the design is 1313.4335999999998 um^2.\n"] \
        [catch {::shuttle::design_area "x : Total area of the design is 0 um^2."} message] $message \
        [catch {::shuttle::design_area "x : Total area of the design is big um^2."} message] $message \
        [catch {::shuttle::design_area "nothing"} message] $message
} -result {1313.4335999999998 1 {shuttle: the density log gives no area of the design} 1 {shuttle: the density log gives no area of the design} 1 {shuttle: the density log gives no area of the design}}

test shuttle-window-side "the window of MFil from the kit's rule values; none fails" -body {
    list [::shuttle::window_side {"MFil_k": 0.75,\n        "MFil_h_w": 800.0,}] \
        [catch {::shuttle::window_side {"MFil_k": 0.75}} message] $message
} -result {800.0 1 {shuttle: the kit's rule values give no MFil_h_w}}

test shuttle-densities-bad "a density without a bound, or no density, fails" -body {
    list [catch {::shuttle::densities "Metal1     Density % = 24.16%  \[none\]"} message] $message \
        [catch {::shuttle::densities "nothing here"} message] $message
} -result {1 {shuttle: Metal1 has a density without a bound} 1 {shuttle: the density log gives no density}}

# the largest memory over the deck logs of a run folder, in either order
proc memory_logs {name args} {
    set dir [ebtest::workdir shuttle-memory-$name]
    set k 0
    foreach text $args {
        set fd [open [file join $dir deck[incr k].log] w]
        puts $fd $text
        close $fd
    }
    return $dir
}

test shuttle-memory "the largest of the logs' memory, in MB, whichever log holds it" -body {
    set low "x : Memory Usage (102400K) : a\nx : Memory Usage (307200K) : b"
    set high "x : Memory Usage (409600K) : c\nx : Memory Usage (204800K) : d"
    list [::shuttle::peak_memory [memory_logs first $high $low]] [::shuttle::peak_memory [memory_logs last $low $high]]
} -result {400.0 400.0}

test shuttle-memory-bad "no log, or logs without memory, fail" -body {
    list [catch {::shuttle::peak_memory [memory_logs none]} message] [string match "shuttle: no deck log in *" $message] \
        [catch {::shuttle::peak_memory [memory_logs silent "nothing"]} message] [string match "*gives its memory" $message]
} -result {1 1 1 1}

test shuttle-relative "the root and the kit's folder are written as such" -body {
    list [::shuttle::relative --path=[ebtest::path build gds a.gds]] \
        [::shuttle::relative $::env(PDK_ROOT)/ihp-sg13g2/x.py] [::shuttle::relative --antenna]
} -result {--path=build/gds/a.gds {$PDK_ROOT/ihp-sg13g2/x.py} --antenna}

# the composition: the bank, two pads a halo below it, kit rows a halo above
# and beside it, so its box is set by the halo, the pads' 180 um and the
# kit cells' NWell overhang (0.24 um at the sides, 0.39 um at the top)
proc compose {name args} {
    set out [file join [ebtest::workdir shuttle-$name] compose.gds]
    set result [ebtest::run klayout -b -r [ebtest::path macro compose.py] \
        -rd bank=[ebtest::path build gds ebtaper_bank2.gds] -rd top=ebtaper_bank2 -rd out=$out {*}$args]
    return [list {*}$result $out]
}

test shuttle-compose "the composition's box follows from the halo" -body {
    lassign [compose box -rd halo=2.5] status output out
    lassign [ebtest::run klayout -b -rd gds=$out -r [ebtest::path tests cases slice_layers.py]] - layers
    regexp -line {^bbox = (\S+) (\S+) (\S+) (\S+)$} $layers -> x1 y1 x2 y2
    list $status [regexp {2 pads, halo 2.50 um} $output] $x1 $y1 $x2 $y2
} -result {0 1 -33.460 -182.500 194.420 18.610}

test shuttle-compose-bad "no halo, a halo of zero or a word, and a missing bank fail" -body {
    list [lindex [compose none] 0] [lindex [compose zero -rd halo=0] 0] [lindex [compose word -rd halo=wide] 0] \
        [lindex [ebtest::run klayout -b -r [ebtest::path macro compose.py] -rd bank=[ebtest::path build gds none.gds] \
            -rd top=none -rd halo=2.5 -rd out=[ebtest::path build tests none.gds]] 0]
} -result {1 1 1 1}

# the report that make shuttle-drc wrote: every rule with markers, on the
# bank and on the composition, is a row of signoff/pending
proc report_rules {text} {
    set result {}
    set part ""
    foreach line [split $text \n] {
        if {[regexp {^## (\S+)} $line -> name]} {
            set part [expr {$name eq "ebtaper_bank2" ? "bank" : "compose"}]
        } elseif {[regexp {^\| ([^ |]+) \| (\d+) \| } $line -> rule count] && $part ne ""} {
            lappend result $part $rule $count
        }
    }
    return $result
}

test shuttle-report-pending "every rule that gave markers has its miss row" -body {
    set report [ebtest::slurp [ebtest::path build shuttle report.md]]
    set pending [ebtest::slurp [ebtest::path signoff pending]]
    set rules [report_rules $report]
    set missing {}
    foreach {part rule count} $rules {
        if {![regexp -line "^miss:shuttle_${part}_[string map {. \\.} $rule]\\s+$count marker" $pending]} {
            lappend missing "$part $rule $count"
        }
    }
    list [expr {[llength $rules] > 0}] $missing
} -result {1 {}}

test shuttle-report-rules "the report's rule rows are read per part" -body {
    report_rules "## ebtaper_bank2 alone\n| M1.j | 1 | x |\n| Layer | Density | x |\n## ebtaper_compose, x\n| NW.b1 | 2 | y |"
} -result {bank M1.j 1 compose NW.b1 2}

cleanupTests
