package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path slice sizing.tcl]

set committed_sizes [::sizing::read_sizes [ebtest::path slice sizes.tcl]]

test sizing-read-bad "a missing, garbled or incomplete sizes file fails" -body {
    set work [ebtest::workdir sizing-read]
    set results [list [catch {::sizing::read_sizes [file join $work none.tcl]}]]
    foreach {name text} {garbled "pgate \{" partial "pgate {output PGATE} ngate {}"} {
        set fd [open [file join $work $name.tcl] w]
        puts $fd $text
        close $fd
        lappend results [catch {::sizing::read_sizes [file join $work $name.tcl]}]
    }
    set results
} -result {1 1 1}

# comment lines must go before the text is read as a dict, whatever words
# they hold
test sizing-read-comments "comments of an odd word count or naming a chain leave the chains as written" -body {
    lmap name {sizes_odd_header sizes_chain_comment} {
        set sizes [::sizing::read_sizes [ebtest::path tests cases $name.tcl]]
        list [dict keys $sizes] [expr {[dict get $sizes pgate] eq [dict get $committed_sizes pgate]}] \
            [expr {[dict get $sizes ngate] eq [dict get $committed_sizes ngate]}]
    }
} -result {{{pgate ngate} 1 1} {{pgate ngate} 1 1}}

cleanupTests
