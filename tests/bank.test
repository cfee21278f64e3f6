package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path template hv_template.tcl]
source [ebtest::path macro schematic.tcl]
source [ebtest::path cells hv_draw.tcl]

set bank ebtaper_bank2
set slices 2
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
    list $status [near $width [expr {$slices * $pitch + 0.96}]] [near $height $slice_height] \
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
        for {set k 0} {$k < $slices} {incr k} {
            lassign [lindex [dict get $bank_pins "$pin\[$k\]"] 0] bx1 by1 bx2 by2
            if {![near $bx1 [expr {$x1 + 0.48 + $k * $pitch}]] || ![near $bx2 [expr {$x2 + 0.48 + $k * $pitch}]]
                    || ![near $by1 $y1] || $by2 < $y2 - 1e-3} {
                lappend wrong "$pin\[$k\]"
            }
        }
    }
    list [dict size $bank_pins] $wrong
} -result {12 {}}

# the Metal4 straps and spines carry both supplies across the bank, so a
# grid meets the bank on its Metal5 bars alone
test bank-supply-pins "VDD and VSS have no pin on Metal4, in the slice or the bank" -body {
    set bank_pins [dict get [::hv::lef_pins [ebtest::path build lef $bank.lef] $bank Metal4] pins]
    set slice_pins [dict get [::hv::lef_pins [ebtest::path build lef ebtaper_slice.lef] ebtaper_slice Metal4] pins]
    lmap pins [list $bank_pins $slice_pins] {lsort [dict keys $pins]}
} -result {{} {}}

# the slices' Metal5 spines abut into one bar of each supply over every slice
test bank-spines "one VDD bar along the top and one VSS bar along the bottom, end cap to end cap" -body {
    set bars [dict get [::hv::lef_pins [ebtest::path build lef $bank.lef] $bank Metal5] pins]
    set spines [dict get [::hv::lef_pins [ebtest::path build lef ebtaper_slice.lef] ebtaper_slice Metal5] pins]
    lmap pin {VDD VSS} {
        lassign [lindex [dict get $spines $pin] 0] - sy1 - sy2
        set rects [dict get $bars $pin]
        lassign [lindex $rects 0] x1 y1 x2 y2
        list [llength $rects] [near $x1 0.48] [near $x2 [expr {0.48 + $slices * $pitch}]] [near $y1 $sy1] [near $y2 $sy2] \
            [expr {$pin eq "VDD" ? $sy1 > $slice_height / 2 : $sy2 < $slice_height / 2}]
    }
} -result {{1 1 1 1 1 1} {1 1 1 1 1 1}}

# the bank adds no wire to a slice's signal nets: each bit's extracted
# capacitance is the slice's, net by net
source [ebtest::path char wiring.tcl]
test bank-wiring "every signal net of every bit carries the slice's capacitance" -body {
    set slice_caps [::wiring::caps [ebtest::path build extracted ebtaper_slice.spice]]
    set bank_caps [::wiring::caps [ebtest::path build extracted $bank.spice]]
    set wrong {}
    set count 0
    foreach net {d oe gate reset_b pgate ngate p1 p2 n1 n2 en en_n xlatch_store} {
        for {set k 0} {$k < $slices} {incr k} {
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
} -result {26 {}}

# the tiler for other counts, in a folder of its own with the cells' GDS
source [ebtest::path macro tile.tcl]
proc tile {name args} {
    set work [ebtest::workdir bank-$name]
    ::tile::parts [ebtest::path] $work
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
    lmap k {0 1} {
        regexp -line "^xslice$k D\\\[$k\\\] OE\\\[$k\\\] GATE\\\[$k\\\] RESET_B\\\[$k\\\] PGATE\\\[$k\\\] NGATE\\\[$k\\\] VDD VSS ebtaper_slice\$" $netlist
    }
} -result {1 1}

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
        if {![regexp {^(\d) (\w+) ([01x]{2}) ([01x]{2}) ([01x]{2})$} $line -> bit phase bits pgate ngate]} continue
        set others_p [string replace $pgate [expr {1 - $bit}] [expr {1 - $bit}]]
        set others_n [string replace $ngate [expr {1 - $bit}] [expr {1 - $bit}]]
        dict lappend result $bit [expr {$bits eq [dict get $phases $phase] && $others_p eq "1" && $others_n eq "0"}]
    }
    dict map {bit oks} $result {expr {$oks eq {1 1 1 1 1 1 1}}}
} -result {0 1 1 1}

# the bank's Liberty, from a cut-down slice library and as make writes it
source [ebtest::path char bank.tcl]
set case_vectors {"GATE[0]=1 OE[0]=1" "D[0]=1" "GATE[0]=0" "OE[0]=0" "D[1]=1"}
proc bank_lib {file count {corner typ_3p30V_25C} {vectors ""}} {
    if {$vectors eq ""} {set vectors $::case_vectors}
    ::bank::library [ebtest::slurp [ebtest::path tests cases $file]] ebtaper_bank$count $count {2.0 8.16} \
        $corner $vectors
}

test bank-liberty-buses "each pin a bus of the count, the latch a bank, N times the leakage" -body {
    set text [bank_lib bank_slice.lib 3]
    list [regexp -line {^library \(ebtaper_bank3_typ_3p30V_25C\) \{$} $text] \
        [regexp -line {^/\* ebtaper_bank3_typ_3p30V_25C: written by char/bank.tcl} $text] \
        [regexp {type \(bus3\) \{\n    base_type : array;\n    data_type : bit;\n    bit_width : 3;\n    bit_from : 2;\n    bit_to : 0;} $text] \
        [regexp -all -line {^    bus \((\w+)\) \{\n      bus_type : bus3;$} $text] \
        [regexp -all -line {^    pin \(} $text] \
        [regexp -line {^    latch_bank \(IQ, IQN, 3\) \{$} $text] \
        [regexp -inline -line {cell_leakage_power : \S+} $text] \
        [regexp -inline -line {area : \S+} $text] \
        [regexp -all {leakage_power \(\)} $text]
} -result {1 1 1 4 0 1 {{cell_leakage_power : 58.5;}} {{area : 16.3200;}} 3}

test bank-liberty-body "each bus holds the slice's pin group line for line" -body {
    set slice [ebtest::slurp [ebtest::path tests cases bank_slice.lib]]
    set text [bank_lib bank_slice.lib 2]
    lmap pin {D PGATE} {
        lassign [::bank::group $slice "^    pin \\($pin\\) \\\{\$"] from to
        set body [lrange [split [string range $slice $from $to] \n] 1 end]
        lassign [::bank::group $text "^    bus \\($pin\\) \\\{\$"] from to
        expr {[lrange [split [string range $text $from $to] \n] 2 end] eq $body}
    }
} -result {1 1}

test bank-liberty-bad "a count of 0, -1 or a word, and a broken or foreign slice library fail" -body {
    list {*}[lmap count {0 -1 x} {catch {bank_lib bank_slice.lib $count}}] \
        [catch {bank_lib bank_slice_no_leakage.lib 4} message] $message \
        [catch {bank_lib bank_slice_unclosed.lib 4} message] $message \
        [catch {bank_lib bank_slice_no_pin.lib 4} message] $message \
        [catch {bank_lib bank_slice.lib 4 slow_3p00V_25C} message] $message
} -result {1 1 1 1 {bank: the slice has no cell_leakage_power} 1 {bank: the group matching '^  cell \(ebtaper_slice\) \{$' is not closed} 1 {bank: the slice has no pin} 1 {bank: the slice's library is not of corner slow_3p00V_25C}}

# the leakage of each state the vectors reach: bit 0 made transparent with
# OE high, D[0] raised, held and OE dropped, then D[1] raised
test bank-leakage-states "one state for each when reached, its value the sum of its bits' slice states" -body {
    set text [bank_lib bank_slice.lib 3]
    lmap {- value when} [regexp -all -inline {leakage_power \(\) \{\s*value : ([^;]+);\s*when : "([^"]+)";} $text] {
        list $value $when
    }
} -result {{36 {!D[0]&!D[1]&!D[2]}} {44 {D[0]&!PGATE[0]&!D[1]&!D[2]}} {46 {D[0]&!PGATE[0]&D[1]&PGATE[1]&!D[2]}}}

test bank-leakage-bad "a vector on no input or bit, a garbled vector, and a state that fits no or two slice states fail" -body {
    set slice [ebtest::slurp [ebtest::path tests cases bank_slice.lib]]
    proc leak {text vectors} {::bank::library $text ebtaper_bank2 2 {2.0 8.16} typ_3p30V_25C $vectors}
    list [catch {leak $slice {"X[0]=1"}} message] $message \
        [catch {leak $slice {"D[2]=1"}} message] $message \
        [catch {leak $slice {"D[0]=2"}} message] $message \
        [catch {leak [string map {{when : "!D";} {when : "!D&GATE";}} $slice] {"D[1]=1"}} message] $message \
        [catch {leak [string map {{when : "D&!PGATE";} {when : "D";}} $slice] {"D[1]=1"}} message] $message
} -result {1 {bank: the bank has no input X[0]} 1 {bank: the bank has no input D[2]} 1 {bank: 'D[0]=2' of a vector is no PIN[k]=0 or 1} 1 {bank: 0 leakage states of the slice fit bit 0 of a state the vectors reach} 1 {bank: 2 leakage states of the slice fit bit 1 of a state the vectors reach}}

test bank-config-vectors "the vectors of the named cell, comments passed over; no cell, no vectors or a garbled array fail" -body {
    set config [join {
        {[[cell]]} {name = "ebtaper_slice"} {vectors = ["D=1"]} {}
        {[[cell]]} {name = "ebtaper_bank2"} {# bits in turn} {vectors = [}
        {    "RESET_B[0]=0 D[0]=1", "D[0]=0", # first bit} {    "D[1]=1"} {]} {}
        {[[bench]]} {name = "taper"}
    } \n]
    list [::bank::config_vectors $config ebtaper_bank2] [::bank::config_vectors $config ebtaper_slice] \
        [catch {::bank::config_vectors $config ebtaper_bank4} message] $message \
        [catch {::bank::config_vectors [string map {vectors = nectors =} $config] ebtaper_bank2} message] $message \
        [catch {::bank::config_vectors [string map {{"D[1]=1"} {D[1]=1}} $config] ebtaper_bank2} message] $message
} -result {{{RESET_B[0]=0 D[0]=1} {D[0]=0} {D[1]=1}} D=1 1 {bank: the configuration has no cell ebtaper_bank4} 1 {bank: the configuration gives ebtaper_bank2 no vectors} 1 {bank: the vectors of ebtaper_bank2 are not an array of strings}}

test bank-walk "the configured vectors of the bank are the default walk for its bits; a walk of no, zero or a garbled count fails" -body {
    list [expr {[::bank::config_vectors [ebtest::slurp [ebtest::path signoff ebtaper.toml]] $bank] eq [::bank::walk_vectors $slices]}] \
        {*}[lmap count {{} 0 x 2.5} {catch {::bank::walk_vectors $count}}]
} -result {1 1 1 1 1}

test bank-leakage-built "the built Liberty has a state for each when its configured vectors reach, the first twice the slice's cleared state" -body {
    set vectors [::bank::config_vectors [ebtest::slurp [ebtest::path signoff ebtaper.toml]] $bank]
    lmap corner {typ_3p30V_25C slow_3p00V_25C} {
        set slice [ebtest::slurp [ebtest::path build lib ebtaper_slice_$corner.lib]]
        set text [ebtest::slurp [ebtest::path build lib ${bank}_$corner.lib]]
        regexp {value : ([^;]+);\s*when : "!D&!OE&!GATE&!RESET_B";} $slice -> cleared
        set states [regexp -all -inline {leakage_power \(\) \{\s*value : ([^;]+);\s*when : "([^"]+)";} $text]
        list [llength $vectors] [expr {[llength $states] / 3}] [lindex $states 2] \
            [expr {abs([lindex $states 1] - 2 * $cleared) < 1e-3}]
    }
} -result {{18 19 {!D[0]&!OE[0]&!GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]} 1} {18 19 {!D[0]&!OE[0]&!GATE[0]&!RESET_B[0]&!D[1]&!OE[1]&!GATE[1]&!RESET_B[1]} 1}}

test bank-liberty-built "at both corners every bus of the bank is the slice's pin, and the size is the LEF's" -body {
    set lef [::hv::lef_pins [ebtest::path build lef $bank.lef] $bank Metal2]
    lassign [dict get $lef size] width height
    lmap corner {typ_3p30V_25C slow_3p00V_25C} {
        set slice [ebtest::slurp [ebtest::path build lib ebtaper_slice_$corner.lib]]
        set text [ebtest::slurp [ebtest::path build lib ${bank}_$corner.lib]]
        set same [lmap pin {D OE GATE RESET_B PGATE NGATE} {
            lassign [::bank::group $slice "^    pin \\($pin\\) \\\{\$"] from to
            set body [lrange [split [string range $slice $from $to] \n] 1 end]
            lassign [::bank::group $text "^    bus \\($pin\\) \\\{\$"] from to
            expr {[lrange [split [string range $text $from $to] \n] 2 end] eq $body}
        }]
        regexp -line {area : (\S+);} $text -> area
        list {*}$same [near $area [expr {$width * $height}]] \
            [near [::bank::attribute $text cell_leakage_power] [expr {$slices * [::bank::attribute $slice cell_leakage_power]}]]
    }
} -result {{1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1}}

# the stand-in for the sign-off's energy items of D and OE on bits 1 to 3:
# a plain deck on the bank's netlist, every bit in turn
source [ebtest::path char checks hidden_bank.tcl]
set bank_lib [ebtest::path build lib ${bank}_typ_3p30V_25C.lib]
set hidden_table [::hiddenbank::liberty_energies $bank_lib]

test hidden-bank-second "at both corners every bit's D and OE edges draw the tabled energy, outputs still" -body {
    lmap {corner vdd} {typ_3p30V_25C 3.3 slow_3p00V_25C 3.0} {
        set table [::hiddenbank::liberty_energies [ebtest::path build lib ${bank}_$corner.lib]]
        set runs [::hiddenbank::simulate {0 1} [dict get $table slew] $corner [ebtest::workdir hidden-bank-$corner]]
        list [dict get $table corner] [dict map {bit values} $runs {::hiddenbank::judge $values $table $vdd $bit}]
    }
} -result {{typ_3p30V_25C {0 {} 1 {}}} {slow_3p00V_25C {0 {} 1 {}}}}

# measures of a run that passes: 1 nA static, 20 fJ for every edge
set hidden_good [dict create static_current -1e-9 d_rise_charge [expr {-0.02e-12 / 3.3}] \
    d_fall_charge [expr {-0.02e-12 / 3.3}] oe_rise_charge [expr {-0.02e-12 / 3.3 - 4e-18}] \
    oe_fall_charge [expr {-0.02e-12 / 3.3 - 4e-18}] input_slew 0.06e-9 pgate_low 3.3 ngate_high 0]

test hidden-bank-judge-limits "an edge just past 10% either way, moved outputs and a wrong slew fail" -body {
    set flat {slew 0.06 D {rise 0.02 fall 0.02} OE {rise 0.02 fall 0.02}}
    proc with {table input edge value} {
        dict replace $table $input [dict replace [dict get $table $input] $edge $value]
    }
    list [::hiddenbank::judge $hidden_good $flat 3.3 1] \
        [llength [::hiddenbank::judge $hidden_good [with $flat D rise 0.0181] 3.3 1]] \
        [llength [::hiddenbank::judge $hidden_good [with $flat D rise 0.0223] 3.3 1]] \
        [llength [::hiddenbank::judge $hidden_good [with $flat OE fall -0.02] 3.3 1]] \
        [llength [::hiddenbank::judge [dict replace $hidden_good pgate_low 2.96] $flat 3.3 1]] \
        [llength [::hiddenbank::judge [dict replace $hidden_good ngate_high 0.34] $flat 3.3 1]] \
        [llength [::hiddenbank::judge [dict replace $hidden_good input_slew 0.0607e-9] $flat 3.3 1]]
} -result {{} 1 1 1 1 1 1}

test hidden-bank-energies "each edge its own window, leakage taken off" -body {
    set energies [::hiddenbank::energies $hidden_good 3.3]
    lmap {input edge} {D rise D fall OE rise OE fall} {format %.6f [dict get $energies $input $edge]}
} -result {0.019987 0.019987 0.020000 0.020000}

test hidden-bank-leakage "leakage just under 1% of an edge's energy passes, just over fails" -body {
    list [catch {::hiddenbank::energies [dict replace $hidden_good static_current -1.4e-8] 3.3}] \
        [catch {::hiddenbank::energies [dict replace $hidden_good static_current -1.6e-8] 3.3} message] $message
} -result {0 1 {hiddenbank: leakage is 1.07% of the D rise energy}}

test hidden-bank-garbled "a log without a measure, or with a failed one, fails" -body {
    set text "static_current = -1e-9\nd_rise_charge = -6e-15\n"
    list [catch {::hiddenbank::measures $text} message] $message \
        [catch {::hiddenbank::measures "$text[join [lmap n {d_fall_charge oe_rise_charge oe_fall_charge input_slew pgate_low} {set n "$n = 1"}] \n]\nngate_high = failed\n"} message] $message
} -result {1 {hiddenbank: no measure d_fall_charge} 1 {hiddenbank: measure ngate_high is 'failed'}}

test hidden-bank-instance "bit k on the deck's nodes, the others cleared; no such bit fails" -body {
    set ports {D[0] D[1] GATE[0] GATE[1] PGATE[0] PGATE[1] VDD VSS}
    list [::hiddenbank::instance $ports 1] [catch {::hiddenbank::instance $ports 2} message] $message \
        [catch {::hiddenbank::instance {D[0] A VDD} 0} message] $message
} -result {{xdut 0 d 0 gate pgate_0 pgate vdd 0 ebtaper_bank2} 1 {hiddenbank: the bank has no bit 2} 1 {hiddenbank: port A is no bus bit or supply}}

# the typical bank Liberty under another name or supply, in a folder of its own
proc hidden_variant {name from to} {
    set file [file join [ebtest::workdir hidden-bank-$name] $name.lib]
    set fd [open $file w]
    puts $fd [string map [list $from $to] [ebtest::slurp $::bank_lib]]
    close $fd
    return $file
}

test hidden-bank-corner "a library of no known corner, or of another supply, fails" -body {
    list [catch {::hiddenbank::liberty_energies [hidden_variant nokit "library (ebtaper_bank2_typ_3p30V_25C)" "library (ebtaper_bank2_nokit)"]} message] \
        [string match {*is of no corner of the decks*} $message] \
        [catch {::hiddenbank::liberty_energies [hidden_variant supply "nom_voltage : 3.3;" "nom_voltage : 3.0;"]} message] \
        [string match {*has nom_voltage '3.0' at typ_3p30V_25C} $message]
} -result {1 1 1 1}

test hidden-bank-liberty "the table's corner and first entries; a library without the bus fails" -body {
    list [dict get $hidden_table corner] [dict get $hidden_table slew] [expr {[dict get $hidden_table D rise] < 0}] \
        [catch {::hiddenbank::liberty_energies [ebtest::path build lib ebtaper_slice_typ_3p30V_25C.lib]} message] \
        [string match {*ebtaper_slice_typ_3p30V_25C.lib has no cell ebtaper_bank2} $message] \
        [catch {::hiddenbank::liberty_energies [ebtest::path tests cases bank_slice_unclosed.lib]}]
} -result {typ_3p30V_25C 0.06 1 1 1 1}

cleanupTests
