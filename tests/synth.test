package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char liberty_reader.tcl]

set liberty [ebtest::path lib ebtaper_typ_3p30V_25C.lib]
set design [ebtest::path tests cases synth_compare.v]
set bench [ebtest::path tests cases synth_compare_tb.v]
set step 10

# The top is renamed so that the testbench can hold the netlist beside its source
set script {read_verilog "DESIGN"
synth -top synth_compare
dfflibmap -liberty "LIBERTY"
abc -liberty "LIBERTY"
opt_clean
rename synth_compare synth_compare_mapped
write_verilog -noattr -noexpr "NETLIST"
}

# Maps the comparator onto a Liberty in a run folder; returns {status output netlist}
proc synthesise {work liberty} {
    set netlist [file join $work synth_compare_mapped.v]
    ebtest::write [file join $work synth.ys] \
        [string map [list DESIGN $::design LIBERTY $liberty NETLIST $netlist] $::script]
    lassign [ebtest::run yosys -q -l [file join $work yosys.log] -s [file join $work synth.ys]] \
        status output
    return [list $status $output $netlist]
}

# Instances of each cell type; -noexpr writes every cell as an instance
proc cell_counts {netlist} {
    set counts {}
    foreach {- type} [regexp -all -inline -line {^  (\S+) \S+ \($} [ebtest::slurp $netlist]] {
        dict incr counts $type
    }
    return [lsort -stride 2 $counts]
}

# mapped, the error that stopped Yosys, or the cells left outside the library
proc verdict {status output netlist} {
    if {$status != 0} {
        if {[regexp -line {^ERROR: .*$} $output error]} {return $error}
        return $output
    }
    set foreign {}
    foreach {type count} [cell_counts $netlist] {
        if {![string match ebtaper_* $type]} {lappend foreign $type}
    }
    if {[llength $foreign] > 0} {return "unmapped: $foreign"}
    return mapped
}

# A Liberty text without the cells whose one output repeats its one input;
# a cell's lines run up to the next item of the library or its closing brace
proc without_buffers {text} {
    set library [::libreader::parse $text]
    set lines [split $text \n]
    set items [dict get $library items]
    set closing [expr {[lindex [lsearch -exact -all $lines "\}"] end] + 1}]
    set spans {}
    foreach item $items next [lrange $items 1 end] {
        if {[dict get $item kind] ne "group" || [dict get $item type] ne "cell"} continue
        set inputs [::libreader::inputs $item]
        set outputs [::libreader::outputs $item]
        if {[llength $inputs] != 1 || [llength $outputs] != 1} continue
        set pin [lindex [::libreader::pin_groups $item [lindex $outputs 0]] 0]
        set function [string map {( "" ) "" " " ""} [lindex [::libreader::attributes $pin function] 0]]
        if {$function ne [lindex $inputs 0]} continue
        set end [expr {$next eq "" ? $closing : [dict get $next line]}]
        lappend spans [list [dict get $item line] $end]
    }
    foreach span [lreverse $spans] {
        lassign $span first end
        set lines [lreplace $lines $first-1 $end-2]
    }
    return [join $lines \n]
}

set work [ebtest::workdir synth-typ]
lassign [synthesise $work $liberty] status output netlist

test synth-cells "the comparator and its latch map onto our cells alone" -body {
    verdict $status $output $netlist
} -result mapped

# The cells that the mapping uses, and how many of each
test synth-counts "cell counts of the mapped netlist" -body {
    if {$status != 0} {return [verdict $status $output $netlist]}
    cell_counts $netlist
} -result {ebtaper_a21oi_1 1 ebtaper_dlhrq_1 1 ebtaper_inv_1 8 ebtaper_nand2_1 13 ebtaper_nand3_1 3 ebtaper_nor2_1 14}

test synth-step "the testbench's step exceeds every timing check limit of the models" -body {
    set limits {}
    foreach model [glob [ebtest::path verilog ebtaper_*.v]] {
        foreach {- arguments} [regexp -all -inline -line {^\s*\$\w+ \((.*)\);$} [ebtest::slurp $model]] {
            foreach value [lrange [split $arguments ,] 1 end] {
                set value [string trim $value]
                if {[string is double -strict $value]} {lappend limits [expr {abs($value)}]}
            }
        }
    }
    list [expr {[llength $limits] > 0}] [expr {[tcl::mathfunc::max {*}$limits] < $step}]
} -result {1 1}

# Per phase: vectors, mismatches, and the vectors on which the netlist's
# enable, equal, greater and less were high
test synth-simulation "the netlist matches its source in every latch state over every a, b pair" -body {
    if {$status != 0} {return [verdict $status $output $netlist]}
    set models [lsort [glob [ebtest::path verilog ebtaper_*.v]]]
    lassign [ebtest::run iverilog -gspecify -s synth_compare_tb -Psynth_compare_tb.step=$step \
        -o [file join $work tb] $bench $design $netlist {*}$models] compiled log
    if {$compiled != 0} {return $log}
    lassign [ebtest::run vvp -n [file join $work tb]] simulated log
    if {$simulated != 0 || [regexp -line {^mismatch .*$} $log line]} {return $log}
    lmap {- phase counts} [regexp -all -inline -line {^(\w+) ((?:\d+ ){5}\d+)$} $log] {
        list $phase {*}$counts
    }
} -result {{power_up 1 0 0 0 0 0} {cleared 256 0 0 0 0 0} {release 1 0 1 1 0 0} {open_high 256 0 256 16 120 120} {close_high 2 0 2 2 0 0} {held_high 256 0 256 16 120 120} {open 1 0 0 0 0 0} {open_low 256 0 0 0 0 0} {close_low 2 0 0 0 0 0} {held_low 256 0 0 0 0 0} {clear_held 3 0 2 2 0 0} {cleared_held 256 0 0 0 0 0} {release 1 0 0 0 0 0} {released 256 0 0 0 0 0}}

# without a buffer
test synth-strip "the copy drops exactly the buffers" -body {
    set text {library (t) {
  cell (b) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (n) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (f) {
    area : 1;
  }
  cell (c) {
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "(A)"; }
  }
}
}
    lmap cell [::libreader::cells [::libreader::parse [without_buffers $text]]] {
        ::libreader::name $cell
    }
} -result {n f}

test synth-no-buffer "without a buffer, ABC fails or leaves cells unmapped" -body {
    set bare [ebtest::workdir synth-no-buffer]
    set copy [file join $bare ebtaper_typ_3p30V_25C.lib]
    ebtest::write $copy [without_buffers [ebtest::slurp $liberty]]
    verdict {*}[synthesise $bare $copy]
} -match regexp -result {^(ERROR: ABC failed with status \S+|unmapped: .+)$}

cleanupTests
