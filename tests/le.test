package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
lappend auto_path [ebtest::path le]
package require ebtaper::le
namespace import ::ebtaper::le::*

set ref $::ebtaper::le::reference
set path {inv nand2 nor2}

proc r {digits value} {format %.${digits}f $value}

# F, f, the sized and the unsized D of the three-gate path at load H
proc path_row {load} {
    lassign [stage_data $::path $::ref 3] gs ps
    set effort [path_effort $gs 1 $load]
    set f [stage_effort $effort 3]
    list [r 2 $effort] [r 2 $f] [r 2 [path_delay $effort 3 [sum $ps]]] \
        [r 0 [delay_of_sizes $gs $ps {1 1 1} $load]]
}

proc size_cmd {args} {
    ebtest::run tclsh [ebtest::path le size.tcl] {*}$args
}

# name = value lines of le/size.tcl as a dict
proc parse_size {output} {
    set values {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line '$line'"
        }
        dict set values $name $value
    }
    return $values
}

# the reference's worked numbers
test le-reference-h64 "INV NAND2 NOR2 path at H = 64" -body {
    lassign [stage_data $path $ref 3] gs ps
    set effort [path_effort $gs 1 64]
    set f [stage_effort $effort 3]
    list [r 2 $effort] [r 2 $f] [lmap s [sizes $gs 64 $f] {r 2 $s}] \
        [r 2 [path_delay $effort 3 [sum $ps]]]
} -result {142.22 5.22 {1.00 5.22 20.43} 20.66}

test le-reference-unsized "the unsized path at H = 64" -body {
    lindex [path_row 64] 3
} -result 114

test le-reference-h16 "the row for a load of 16" -body {
    path_row 16
} -result {35.56 3.29 14.86 34}

test le-reference-h256 "the row for a load of 256" -body {
    path_row 256
} -result {568.89 8.29 29.86 434}

test le-reference-stages "D(4) and D(5) at H = 64" -body {
    set effort [path_effort {1 1.3333333333333333 1.6666666666666667} 1 64]
    list [r 2 [path_delay $effort 4 6]] [r 2 [path_delay $effort 5 7]]
} -result {19.81 20.48}

test le-reference-two-inverters "two added inverters at H = 256" -body {
    lassign [stage_data $path $ref 5] gs ps
    r 2 [path_delay [path_effort $gs 1 256] 5 [sum $ps]]
} -result 24.78

test le-reference-fo4 "FO4 is 5 tau, 34.5 ps for the page's inverter" -body {
    list [stage_delay 1 4 1] [r 1 [half_swing_delay [expr {10 * 1}]]] \
        [r 1 [half_swing_delay [expr {10 * 5}]]]
} -result {5 6.9 34.5}

test le-reference-sized-ps "the sized path in ps" -body {
    r 1 [expr {[r 2 20.6594] * [half_swing_delay 10]}]
} -result 142.6

test le-reference-elmore "the three-segment line" -body {
    set rc [elmore 10 1 {{1 2} {1 2} {1 2}} 1]
    list [r 0 $rc] [r 2 [half_swing_delay $rc]]
} -result {95 65.55}

test le-reference-elmore-shortcuts "the two wrong shortcuts" -body {
    list [r 1 [half_swing_delay [elmore 10 1 {{0 2} {0 2} {0 2}} 1]]] \
        [r 2 [half_swing_delay [expr {13 * 8}]]]
} -result {55.2 71.76}

# best number of stages
test le-best-below "least D below the number of gates: the gates stay" -body {
    best_stages $path $ref 1 1
} -match glob -result {3 *}

test le-best-at "least D at the number of gates (H = 16)" -body {
    lindex [best_stages $path $ref 1 16] 0
} -result 3

test le-best-above "least D above the number of gates (H = 64)" -body {
    lassign [best_stages $path $ref 1 64] n d
    list $n [r 2 $d]
} -result {4 19.81}

test le-best-same-sense "same sense at H = 64 adds two inverters" -body {
    lassign [best_stages $path $ref 1 64 1] n d
    list $n [r 2 $d]
} -result {5 20.48}

test le-best-same-sense-h16 "same sense at H = 16 adds none" -body {
    lindex [best_stages $path $ref 1 16 1] 0
} -result 3

test le-best-h256 "H = 256 is fastest with two inverters" -body {
    lassign [best_stages $path $ref 1 256] n d
    list $n [r 2 $d]
} -result {5 24.78}

# limits
test le-load-over-one "a load just above the input" -body {
    set effort [path_effort {1.0} 1 1.001]
    list [r 3 [path_delay $effort 1 1]] [lindex [best_stages inv $ref 1 1.001] 0]
} -result {2.001 1}

test le-load-under-one "a load just below the input" -body {
    set effort [path_effort {1.0} 1 0.999]
    list [r 3 [path_delay $effort 1 1]] [lindex [best_stages inv $ref 1 0.999] 0]
} -result {1.999 1}

test le-one-stage "one inverter into four copies" -body {
    parse_size [lindex [size_cmd -gates inv -cin 1 -cout 4] 1]
} -result {F 4 f 4 D 5 size_1 1 best_stages 1 best_delay 5 best_stages_same_sense 1 best_delay_same_sense 5}

test le-branch "branching at the first stage scales its load, not size_1" -body {
    lassign [stage_data $path $ref 3] gs ps
    set effort [path_effort $gs 2 64]
    set s [sizes $gs 64 [stage_effort $effort 3] 2]
    list [r 2 $effort] [r 2 [lindex $s 0]] \
        [r 2 [delay_of_sizes $gs $ps $s 64 2]] [r 2 [path_delay $effort 3 5]]
} -result {284.44 1.00 24.73 24.73}

test le-other-order "another gate order, inputs and a heavy load" -body {
    set values [parse_size [lindex [size_cmd -gates "nor2:B nand2:B inv" \
        -cin 2 -cout 4000 -stages 6] 1]]
    lassign [stage_data {nor2:B nand2:B inv} $ref 6] gs ps
    set effort [path_effort $gs 1 2000]
    list [expr {abs([dict get $values F] - $effort) < 1e-6 * $effort}] \
        [dict get $values size_1] [expr {[dict size $values] == 3 + 6 + 4}]
} -result {1 2 1}

# the command against the package
test le-command-parse "le/size.tcl prints the package's values" -body {
    lassign [size_cmd -gates "inv nand2 nor2" -cin 1 -cout 64] status output
    set values [parse_size $output]
    lassign [stage_data $path $ref 3] gs ps
    set effort [path_effort $gs 1 64]
    set f [stage_effort $effort 3]
    set expected [list F $effort f $f D [path_delay $effort 3 5]]
    set i 0
    foreach s [sizes $gs 64 $f] {lappend expected size_[incr i] $s}
    lappend expected best_stages 4 best_delay [lindex [best_stages $path $ref 1 64] 1]
    lappend expected best_stages_same_sense 5 \
        best_delay_same_sense [lindex [best_stages $path $ref 1 64 1] 1]
    set bad {}
    dict for {name value} $expected {
        set got [dict get $values $name]
        if {abs($got - $value) > 1e-8 * abs($value)} {lappend bad $name}
    }
    list $status [dict size $values] $bad
} -result {0 10 {}}

test le-data "measured data of one corner" -body {
    set values [parse_size [lindex [size_cmd -gates "nand2:B nor2" -cin 1 \
        -cout 10 -data [ebtest::path tests cases effort_case.tcl] \
        -corner typ_3p30V_25C] 1]]
    list [r 2 [dict get $values F]] [r 4 [dict get $values f]] \
        [r 4 [dict get $values D]]
} -result {30.00 5.4772 17.4545}

test le-data-ps "delays in ps are the delays in tau times the corner's tau" -body {
    set values [parse_size [lindex [size_cmd -gates "inv nand2 nor2" -cin 1 -cout 64 \
        -data [ebtest::path tests cases effort_case.tcl] -corner typ_3p30V_25C] 1]]
    # D = 23.5664 tau by hand from g 1, 1.2, 2.0 and p 1.5, 2.5, 3.5 at F = 153.6
    list [dict get $values tau_ps] [r 2 [dict get $values D_ps]] \
        [expr {abs([dict get $values best_delay_ps] - 20.0 * [dict get $values best_delay]) < 1e-6}]
} -result {20 471.33 1}

test le-data-ps-slow "the slow corner's tau scales the same path" -body {
    set values [parse_size [lindex [size_cmd -gates "inv nand2" -cin 1 -cout 16 \
        -data [ebtest::path tests cases effort_case.tcl] -corner slow_3p00V_25C] 1]]
    expr {abs([dict get $values D_ps] - 26.0 * [dict get $values D]) < 1e-6}
} -result 1

test le-no-data-no-ps "without data no delay in ps is printed" -body {
    set values [parse_size [lindex [size_cmd -gates inv -cin 1 -cout 4] 1]]
    lsearch -all -inline [dict keys $values] *_ps
} -result {}

# bad input: each ends with a message and status 1
set case [ebtest::path tests cases effort_case.tcl]
foreach {name arguments message} [list \
    unknown-option {-gates inv -cin 1 -cout 4 -foo 1} "unknown option -foo*" \
    unknown-gate {-gates "inv nand3" -cin 1 -cout 4} "unknown gate nand3" \
    unknown-input {-gates "nand2:C" -cin 1 -cout 4} "gate nand2 has no input C" \
    missing-value {-gates inv -cin 1 -cout} "option -cout has no value" \
    missing-cout {-gates inv -cin 1} "-cout is missing" \
    no-gates {-gates "" -cin 1 -cout 4} "-gates names no gate" \
    text-cin {-gates inv -cin abc -cout 4} "-cin must be a positive number, not 'abc'" \
    nan-cout {-gates inv -cin 1 -cout nan} "-cout must be a positive number, not 'nan'" \
    inf-cin {-gates inv -cin inf -cout 4} "-cin must be a positive number, not 'inf'" \
    zero-cout {-gates inv -cin 1 -cout 0} "-cout must be a positive number, not '0'" \
    negative-cin {-gates inv -cin -1 -cout 4} "-cin must be a positive number, not '-1'" \
    zero-branch {-gates inv -cin 1 -cout 4 -branch 0} "-branch must be a positive number, not '0'" \
    few-stages {-gates "inv nand2 nor2" -cin 1 -cout 4 -stages 2} "-stages must be a whole number *" \
    fraction-stages {-gates inv -cin 1 -cout 4 -stages 1.5} "-stages must be a whole number *" \
    data-no-corner [list -gates inv -cin 1 -cout 4 -data $case -corner ff_3p60V_m40C] "data file * has no corner ff_3p60V_m40C" \
    data-no-gate [list -gates "inv nor2" -cin 1 -cout 4 -data $case -corner slow_3p00V_25C] "unknown gate nor2 (data *, corner slow_3p00V_25C)" \
    data-missing [list -gates inv -cin 1 -cout 4 -data [ebtest::path tests cases none.tcl] -corner typ_3p30V_25C] "data file * is missing or unreadable" \
    data-garbled [list -gates inv -cin 1 -cout 4 -data [ebtest::path tests cases effort_garbled.tcl] -corner typ_3p30V_25C] "data file * is not a dict of corners" \
    data-bad-g [list -gates nand2 -cin 1 -cout 4 -data [ebtest::path tests cases effort_bad_g.tcl] -corner typ_3p30V_25C] "gate nand2 input A at typ_3p30V_25C in * has no valid g" \
    data-no-corner-option [list -gates inv -cin 1 -cout 4 -data $case] "-data and -corner go together" \
    data-no-tau [list -gates inv -cin 1 -cout 4 -data [ebtest::path tests cases effort_no_tau.tcl] -corner typ_3p30V_25C] "corner typ_3p30V_25C of * has no valid tau" \
    data-zero-tau [list -gates inv -cin 1 -cout 4 -data [ebtest::path tests cases effort_zero_tau.tcl] -corner typ_3p30V_25C] "corner typ_3p30V_25C of * has no valid tau" \
] {
    test le-bad-$name "bad input: $name" -body {
        lassign [size_cmd {*}$arguments] status output
        list $status [string match "size: $message" $output]
    } -result {1 1}
}

# readers of the study file
set study [ebtest::path char results effort.tcl]
set bad_cin [ebtest::path tests cases le_bad_cin.tcl]

test le-read-drives "the drives of the committed study, and a drive without p fails" -body {
    list [dict get [read_drives $study typ_3p30V_25C] inv_8 cin] \
        [catch {read_drives $bad_cin typ_3p30V_25C} message] $message \
        [catch {read_drives [ebtest::path tests cases sizing_no_drives.tcl] typ_3p30V_25C}]
} -result [list 7.4 1 "drive inv_2 at typ_3p30V_25C in $bad_cin has no valid p" 1]

test le-read-cin "a gate input's cin of zero fails" -body {
    catch {read_data $bad_cin typ_3p30V_25C} message
    set message
} -result "gate nand2 input A at typ_3p30V_25C in $bad_cin has no valid cin"

test le-read-cin-ff "cin_ff of the committed study, and a study without one fails" -body {
    list [read_cin_ff $study slow_3p00V_25C] [catch {read_cin_ff $bad_cin typ_3p30V_25C}]
} -result {4.792 1}

test le-corners "the corners of a study in their order, and a garbled study fails" -body {
    list [corners $study] [catch {corners [ebtest::path tests cases effort_garbled.tcl]}] \
        [catch {corners [ebtest::path tests cases no_such_study.tcl]}]
} -result {{typ_3p30V_25C slow_3p00V_25C} 1 1}

# a path through the study's NAND3, worked by hand in the calculator's notes
test le-nand3-path "INV NAND3 NOR2 with the study's typical figures at H = 64" -body {
    set values [parse_size [lindex [size_cmd -gates "inv nand3 nor2" -cin 1 -cout 64 \
        -data [ebtest::path char results effort.tcl] -corner typ_3p30V_25C] 1]]
    lmap key {F f size_3 D D_ps} {format %.3f [dict get $values $key]}
} -result {96.922 4.593 17.583 17.359 528.054}

cleanupTests
