package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path tools portnames.tcl]

# A bus bit such as D[0] is read by the control language as an index, so
# it is printed quoted; d<1> would be a redirection and is refused.
proc portnames_cmd {name args} {
    ebtest::run tclsh [ebtest::path tools portnames.tcl] [ebtest::workdir portnames-$name] {*}$args
}

proc case {name} {ebtest::path tests cases $name}

test portnames-cells "every port of every cell's CDL in build/cdl reads as a vector" -body {
    set files [lsort [glob -directory [ebtest::path build cdl] *.cdl]]
    set committed [lmap file [lsort [glob -directory [ebtest::path cdl] *.cdl]] {file tail $file}]
    set built [lmap file $files {file tail $file}]
    lassign [portnames_cmd cells {*}$files] status output
    list [expr {[llength $committed] > 0 && $committed eq $built}] $status \
        [regexp {^portnames: \d+ port names of \d+ cells read as vectors$} $output]
} -result {1 0 1}

test portnames-le "a port named le fails as a syntax error" -body {
    lassign [portnames_cmd le [ebtest::path build cdl ebtaper_inv_1.cdl] [case portnames_le.cdl]] status output
    list $status [regexp {ngspice: PPerror: syntax error} $output] [regexp {v\(le\) was not printed} $output] \
        [regexp {v\((d|q|a|y)\)} $output]
} -result {1 1 1 0}

test portnames-missing "a missing CDL fails" -body {
    portnames_cmd missing [ebtest::path build cdl ebtaper_inv_1.cdl] [case portnames_absent.cdl]
} -match glob -result {1 {portnames: *portnames_absent.cdl is missing or unreadable}}

test portnames-no-subckt "a CDL with no .subckt line fails" -body {
    portnames_cmd no-subckt [case portnames_no_subckt.cdl]
} -match glob -result {1 {portnames: *portnames_no_subckt.cdl has no .subckt line for portnames_no_subckt}}

test portnames-bus "bus bits read in the quoted form" -body {
    portnames_cmd bus [case portnames_bus.cdl]
} -result {0 {portnames: 4 port names of 1 cells read as vectors}}

test portnames-angle "a bit in angle brackets is refused as not covered" -body {
    portnames_cmd angle [case portnames_angle.cdl]
} -match glob -result {1 {portnames: *port D<1> of portnames_angle is neither a plain name nor a bus bit*}}

test portnames-deck-quotes "a bus bit is printed quoted, a plain name not" -body {
    lsearch -all -inline [split [::portnames::deck {d[0] gate}] \n] print*
} -result {{print v("d[0]")} {print v(gate)}}

test portnames-none "no CDL at all fails" -body {
    portnames_cmd none
} -result {1 {portnames: usage: tclsh tools/portnames.tcl RUNDIR CDL...}}

test portnames-continuation "ports on a continuation line are read, each name once" -body {
    ::portnames::nodes [list [case portnames_plain.cdl] [ebtest::path cdl ebtaper_inv_1.cdl]]
} -result {a b y vdd vss}

# judging a log
set nodes {d gate q}
proc log_of {values} {
    join [lmap {node value} $values {format "v(%s) = %s" $node $value}] \n
}

test portnames-judge-clean "every value back within 0.1 uV passes" -body {
    ::portnames::judge $nodes [log_of {d 1.000000e-03 gate 2.000000e-03 q 3.00005e-03}]
} -result {}

test portnames-judge-off "a value 0.2 uV off fails" -body {
    ::portnames::judge $nodes [log_of {d 1.000000e-03 gate 2.0002e-03 q 3.000000e-03}]
} -result {{v(gate) reads 2.0002e-03, not 0.002}}

test portnames-judge-swapped "two values swapped fail both" -body {
    ::portnames::judge $nodes [log_of {d 1.000000e-03 gate 3.000000e-03 q 2.000000e-03}]
} -result {{v(gate) reads 3.000000e-03, not 0.002} {v(q) reads 2.000000e-03, not 0.003}}

test portnames-judge-missing "a value missing fails, first or last" -body {
    list [::portnames::judge $nodes [log_of {gate 2.000000e-03 q 3.000000e-03}]] \
        [::portnames::judge $nodes [log_of {d 1.000000e-03 gate 2.000000e-03}]]
} -result {{{v(d) was not printed}} {{v(q) was not printed}}}

test portnames-judge-error "an error line fails even with every value back" -body {
    ::portnames::judge $nodes "Error: no such vector x\n[log_of {d 1.000000e-03 gate 2.000000e-03 q 3.000000e-03}]"
} -result {{ngspice: Error: no such vector x}}

test portnames-judge-garbled "a garbled value fails" -body {
    ::portnames::judge $nodes [log_of {d 1.000000e-03 gate nan q 3.000000e-03}]
} -result {{v(gate) reads nan, not 0.002}}

cleanupTests
