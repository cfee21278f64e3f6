package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path template hv_template.tcl]
source [ebtest::path macro schematic.tcl]
source [ebtest::path cells hv_draw.tcl]

set bank ebtaper_bank4
set template [::ebtaper::template::load]
set pitch [dict get $template slice width]
set slice_height 8.16
proc near {a b} {expr {abs($a - $b) < 1e-3}}

# the layout, as make builds it
test bank-outline "N pitches and two end caps wide, every shape inside" -body {
    set lef [::hv::lef_pins [ebtest::path build lef $bank.lef] $bank Metal2]
    lassign [dict get $lef size] width height
    lassign [ebtest::run klayout -b -rd gds=[ebtest::path build gds $bank.gds] \
        -r [ebtest::path tests cases slice_layers.py]] status output
    regexp -line {^bbox = (\S+) (\S+) (\S+) (\S+)$} $output -> x1 y1 x2 y2
    list $status [near $width [expr {4 * $pitch + 0.96}]] [near $height $slice_height] \
        [near $x1 0] [near $y1 0] [near $x2 $width] [near $y2 $height]
} -result {0 1 1 1 1 1 1}

# Magic's LEF of the bank may show more of an output's Metal2 drop than the
# slice's does, never less
test bank-pins "bit k of every bus covers slice k's pin, k pitches from the first" -body {
    set bank_pins [dict get [::hv::lef_pins [ebtest::path build lef $bank.lef] $bank Metal2] pins]
    set slice_pins [dict get [::hv::lef_pins [ebtest::path build lef ebtaper_slice.lef] ebtaper_slice Metal2] pins]
    set wrong {}
    foreach pin {D OE GATE RESET_B PGATE NGATE} {
        lassign [lindex [dict get $slice_pins $pin] 0] x1 y1 x2 y2
        for {set k 0} {$k < 4} {incr k} {
            lassign [lindex [dict get $bank_pins "$pin\[$k\]"] 0] bx1 by1 bx2 by2
            if {![near $bx1 [expr {$x1 + 0.48 + $k * $pitch}]] || ![near $bx2 [expr {$x2 + 0.48 + $k * $pitch}]]
                    || ![near $by1 $y1] || $by2 < $y2 - 1e-3} {
                lappend wrong "$pin\[$k\]"
            }
        }
    }
    list [dict size $bank_pins] $wrong
} -result {24 {}}

test bank-straps "VDD and VSS on every slice's straps" -body {
    set straps [dict get [::hv::lef_pins [ebtest::path build lef $bank.lef] $bank Metal4] pins]
    set slice [dict get [::hv::lef_pins [ebtest::path build lef ebtaper_slice.lef] ebtaper_slice Metal4] pins]
    list [llength [dict get $straps VDD]] [expr {4 * [llength [dict get $slice VDD]]}] \
        [llength [dict get $straps VSS]] [expr {4 * [llength [dict get $slice VSS]]}]
} -result {16 16 16 16}

# the bank adds no wire to a slice's signal nets: each bit's extracted
# capacitance is the slice's, net by net
source [ebtest::path char wiring.tcl]
test bank-wiring "every signal net of every bit carries the slice's capacitance" -body {
    set slice_caps [::wiring::caps [ebtest::path build extracted ebtaper_slice.spice]]
    set bank_caps [::wiring::caps [ebtest::path build extracted $bank.spice]]
    set wrong {}
    set count 0
    foreach net {d oe gate reset_b pgate ngate p1 p2 n1 n2 en en_n xlatch_store} {
        for {set k 0} {$k < 4} {incr k} {
            set key [expr {$net in {d oe gate reset_b pgate ngate} ? "$net\[$k\]" : "xslice${k}_$net"}]
            if {![dict exists $bank_caps $key]} {
                lappend wrong "$key missing"
            } elseif {abs([dict get $bank_caps $key] - [dict get $slice_caps $net]) > 0.001 * [dict get $slice_caps $net]} {
                lappend wrong $key
            }
            incr count
        }
    }
    list $count $wrong
} -result {52 {}}

# the tiler for other counts, in a folder of its own with the cells' GDS
proc tile {name args} {
    set work [ebtest::workdir bank-$name]
    file mkdir [file join $work gds] [file join $work lef]
    foreach cell {ebtaper_slice ebtaper_endcap} {
        file copy [ebtest::path build gds $cell.gds] [file join $work gds]
        file copy [ebtest::path build lef $cell.lef] [file join $work lef]
    }
    set result [ebtest::run tclsh [ebtest::path tools layout.tcl] $name [ebtest::path macro tiler.tcl] $work {*}$args]
    return [list {*}$result [file join $work lef $name.lef]]
}

test bank-sixteen "sixteen slices tile without an edit" -body {
    lassign [tile ebtaper_bank16 16] status output lef
    set pins [::hv::lef_pins $lef ebtaper_bank16 Metal2]
    list $status [near [lindex [dict get $pins size] 0] [expr {16 * $pitch + 0.96}]] \
        [dict exists [dict get $pins pins] {NGATE[15]}] [dict exists [dict get $pins pins] {NGATE[16]}]
} -result {0 1 1 0}

test bank-count-bad "no count, zero or a word fails" -body {
    lmap count {{} 0 four} {lindex [tile ebtaper_bankx {*}$count] 0}
} -result {1 1 1}

# the schematic and its netlist
test bank-netlist "slice k on bit k of every bus" -body {
    set netlist [ebtest::slurp [ebtest::path build cdl $bank.cdl]]
    lmap k {0 1 2 3} {
        regexp -line "^xslice$k D\\\[$k\\\] OE\\\[$k\\\] GATE\\\[$k\\\] RESET_B\\\[$k\\\] PGATE\\\[$k\\\] NGATE\\\[$k\\\] VDD VSS ebtaper_slice\$" $netlist
    }
} -result {1 1 1 1}

test bank-schematic-count "a schematic of no or a garbled count fails" -body {
    lmap count {0 -1 x 2.5} {catch {::bank::schematic $bank $count}}
} -result {1 1 1 1}

test bank-schematic-ports "ports bit 0 first, then the supplies" -body {
    set text [::bank::schematic ebtaper_bank2 2]
    join [lmap line [lsearch -all -inline -regexp [split $text \n] {^C \{(i|o|io)pin.sym\}}] {
        lindex [regexp -inline {lab=[^\}]+} $line] 0
    }] " "
} -result {lab=D[0] lab=D[1] lab=OE[0] lab=OE[1] lab=GATE[0] lab=GATE[1] lab=RESET_B[0] lab=RESET_B[1] lab=PGATE[0] lab=PGATE[1] lab=NGATE[0] lab=NGATE[1] lab=VDD lab=VSS}

# the Verilog model: each bit alone through the slice's phases
test bank-model "every bit goes through the slice's phases, and the others stay off" -body {
    set work [ebtest::workdir bank-model]
    exec iverilog -gspecify -o [file join $work tb] [ebtest::path tests cases bank_model_tb.v] \
        [ebtest::path build verilog $bank.v] 2>@1
    set phases {clear 10 high 00 low 11 held_low 11 held_high 00 off_high 10 off_low 10}
    set result {}
    foreach line [split [exec vvp -n [file join $work tb] 2>@1] \n] {
        if {![regexp {^(\d) (\w+) ([01x]{2}) ([01x]{4}) ([01x]{4})$} $line -> bit phase bits pgate ngate]} continue
        set others_p [string replace $pgate [expr {3 - $bit}] [expr {3 - $bit}]]
        set others_n [string replace $ngate [expr {3 - $bit}] [expr {3 - $bit}]]
        dict lappend result $bit [expr {$bits eq [dict get $phases $phase] && $others_p eq "111" && $others_n eq "000"}]
    }
    dict map {bit oks} $result {expr {$oks eq {1 1 1 1 1 1 1}}}
} -result {0 1 1 1 2 1 3 1}

cleanupTests
