#!/usr/bin/env tclsh
# Liberty of a bank of N slices from the slice's Liberty of the same corner.
#
# Every pin of the slice becomes a bus of N bits with the slice's pin group
# as its body, so each bit has the slice's arcs, constraints, capacitance
# and energies, and the latch becomes a latch_bank of N bits.  The bank adds
# no wire of its own to a slice's signal nets (the test bank-wiring compares
# their extracted capacitance), and the slices' supply spines abut into one
# pair of bars, so no figure is characterised again.  The bank's leakage
# states are those that its sign-off vectors reach: the vectors are walked
# through the slice's latch and output functions, and each state reached
# gets the sum of its bits' slice leakage, with a when over every bit.
# Without a configuration the vectors are the walk that the sign-off's
# configuration gives ebtaper_bank2, for N bits.
#
# usage: tclsh char/bank.tcl SLICE_LIB BANK N LEF OUT.lib [CONFIG]

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

namespace eval ::bank {}

# Start and end index of a group, from the first line matching pattern at
# or after start to its closing brace
proc ::bank::group {text pattern {start 0}} {
    if {![regexp -start $start -indices -line $pattern $text at]} {
        error "bank: no group matching '$pattern'"
    }
    set open [string first "\{" $text [lindex $at 0]]
    set depth 0
    for {set i $open} {$i < [string length $text]} {incr i} {
        switch -- [string index $text $i] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {return [list [lindex $at 0] $i]}
            }
        }
    }
    error "bank: the group matching '$pattern' is not closed"
}

# One attribute at a cell group's own level
proc ::bank::attribute {text name} {
    if {![regexp -line "^    $name : (\[^;\]+);" $text -> value]} {
        error "bank: the slice has no $name"
    }
    return [string trim $value]
}

# The vectors of a [[cell]] table of a sign-off configuration, in order
proc ::bank::config_vectors {text name} {
    foreach table [lrange [split [string map [list "\n\[\[" \x01] "\n$text"] \x01] 1 end] {
        if {![regexp {^cell\]\]} $table]} continue
        if {![regexp -line "^name = \"$name\"\$" $table]} continue
        if {![regexp -indices {\nvectors = \[} $table at]} {
            error "bank: the configuration gives $name no vectors"
        }

        # strings up to the array's closing bracket, comments passed over
        set vectors {}
        set rest [string range $table [expr {[lindex $at 1] + 1}] end]
        while {1} {
            set rest [string trimleft $rest " \t\n,"]
            if {[regexp {^#[^\n]*} $rest comment]} {
                set rest [string range $rest [string length $comment] end]
            } elseif {[regexp {^"([^"\n]*)"} $rest string vector]} {
                lappend vectors $vector
                set rest [string range $rest [string length $string] end]
            } elseif {[string index $rest 0] eq "\]"} {
                break
            } else {
                error "bank: the vectors of $name are not an array of strings"
            }
        }
        if {![llength $vectors]} {error "bank: the configuration gives $name no vectors"}
        return $vectors
    }
    error "bank: the configuration has no cell $name"
}

# The walk that the sign-off's vectors of a bank take: each bit in turn
# through the slice's clear, transparent, held and disabled phases while the
# others stay cleared
proc ::bank::walk_vectors {count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "bank: a walk needs a count of at least 1, not '$count'"
    }
    set vectors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend vectors "RESET_B\[$k\]=0 GATE\[$k\]=1 OE\[$k\]=1 D\[$k\]=1" "RESET_B\[$k\]=1" "D\[$k\]=0" \
            "GATE\[$k\]=0" "OE\[$k\]=0" "D\[$k\]=1" "GATE\[$k\]=1" "D\[$k\]=0" "RESET_B\[$k\]=0"
    }
    return $vectors
}

# A Liberty function of single-bit pins, evaluated on a dict of 0 and 1
proc ::bank::evaluate {function values} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function] {
        switch -- $token {
            "&" - "*" {append expression " && "}
            "|" - "+" {append expression " || "}
            "!" - "(" - ")" - "^" - "0" - "1" {append expression $token}
            default {
                if {![dict exists $values $token]} {error "bank: '$function' names $token, which has no value"}
                append expression [dict get $values $token]
            }
        }
    }
    if {[catch {expr "$expression ? 1 : 0"} value]} {error "bank: '$function' is no function"}
    return $value
}

# The slice's latch and output functions from its cell group
proc ::bank::behaviour {cell} {
    lassign [group $cell {^    latch \(IQ, IQN\) \{$}] from to
    set latch [string range $cell $from $to]
    set result {}
    dict set result clear 0
    foreach key {enable data_in clear} {
        if {[regexp -line "^      $key : \"(\[^\"\]+)\";" $latch -> value]} {
            dict set result $key $value
        } elseif {$key ne "clear"} {
            error "bank: the slice's latch has no $key"
        }
    }
    set outputs {}
    set start 0
    while {[regexp -start $start -indices -line {^    pin \((\w+)\) \{$} $cell at pin_at]} {
        set pin [string range $cell {*}$pin_at]
        lassign [group $cell "^    pin \\($pin\\) \\\{\$" $start] from to
        if {[regexp -line {^      function : "([^"]+)";} [string range $cell $from $to] -> function]} {
            dict set outputs $pin $function
        }
        set start [expr {$to + 1}]
    }
    if {![dict size $outputs]} {error "bank: the slice has no output with a function"}
    dict set result outputs $outputs
    return $result
}

# The slice's leakage states: a list of {literals value}, literals a dict of
# pin and level
proc ::bank::slice_states {cell} {
    set states {}
    foreach {- value when} [regexp -all -inline \
            {leakage_power \(\) \{\s*value : ([^;]+);\s*when : "([^"]*)";\s*\}} $cell] {
        if {![string is double -strict $value]} {error "bank: the slice's leakage '$value' is no number"}
        set literals {}
        foreach term [split $when &] {
            if {![regexp {^\s*(!?)([A-Za-z_]\w*)\s*$} $term -> bar pin]} {
                error "bank: the slice's leakage state '$when' is no product of pins"
            }
            dict set literals $pin [expr {$bar eq "" ? 1 : 0}]
        }
        lappend states [list $literals $value]
    }
    if {![llength $states]} {error "bank: the slice has no leakage state"}
    return $states
}

# Every state of the bank that the vectors reach from all inputs low, in
# the order first reached: a list of states, each a list of one dict of
# pin levels a bit, inputs, outputs and IQ
proc ::bank::walk {behaviour inputs vectors count} {
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set bit [dict create IQ 0]
        foreach pin $inputs {dict set bit $pin 0}
        lappend bits $bit
    }
    set states {}
    foreach vector [list {} {*}$vectors] {
        foreach item $vector {
            if {$item eq "?"} continue
            if {![regexp {^(\w+)\[(\d+)\]=([01])$} $item -> pin k level]} {
                error "bank: '$item' of a vector is no PIN\[k\]=0 or 1"
            }
            if {$pin ni $inputs || $k >= $count} {error "bank: the bank has no input $pin\[$k\]"}
            lset bits $k [dict replace [lindex $bits $k] $pin $level]
        }
        set bits [lmap bit $bits {
            if {[evaluate [dict get $behaviour clear] $bit]} {
                dict set bit IQ 0
            } elseif {[evaluate [dict get $behaviour enable] $bit]} {
                dict set bit IQ [evaluate [dict get $behaviour data_in] $bit]
            }
            dict for {pin function} [dict get $behaviour outputs] {
                dict set bit $pin [evaluate $function $bit]
            }
            set bit
        }]
        if {$bits ni $states} {lappend states $bits}
    }
    return $states
}

# Leakage groups of the bank, one for each state the vectors reach
proc ::bank::leakage {cell vectors count} {
    set behaviour [behaviour $cell]
    set slice_states [slice_states $cell]
    set inputs {}
    foreach {- pin} [regexp -all -inline -line {^    pin \((\w+)\) \{$} $cell] {
        if {![dict exists [dict get $behaviour outputs] $pin]} {lappend inputs $pin}
    }
    set groups {}
    set seen {}
    foreach state [walk $behaviour $inputs $vectors $count] {
        set total 0.0
        set terms {}
        set k 0
        foreach bit $state {
            set found {}
            foreach slice_state $slice_states {
                lassign $slice_state literals value
                set match 1
                dict for {pin level} $literals {
                    if {![dict exists $bit $pin] || [dict get $bit $pin] != $level} {set match 0}
                }
                if {$match} {lappend found $slice_state}
            }
            if {[llength $found] != 1} {
                error "bank: [llength $found] leakage states of the slice fit bit $k of a state the vectors reach"
            }
            lassign [lindex $found 0] literals value
            set total [expr {$total + $value}]
            dict for {pin level} $literals {
                lappend terms [expr {$level ? "" : "!"}]$pin\[$k\]
            }
            incr k
        }
        # states that differ only in what no slice state names are one
        set when [join $terms &]
        set value [format %.6g $total]
        if {[dict exists $seen $when]} {
            if {[dict get $seen $when] != $value} {error "bank: state $when has two leakages"}
            continue
        }
        dict set seen $when $value
        lappend groups "    leakage_power () \{" "      value : $value;" "      when : \"$when\";" "    \}"
    }
    return $groups
}

proc ::bank::library {slice_text name count size corner vectors} {
    if {![string is integer -strict $count] || $count < 1} {
        error "bank: $name needs a count of at least 1, not '$count'"
    }
    lassign $size width height
    set top [expr {$count - 1}]

    # header and templates of the slice's library, under the bank's name
    lassign [group $slice_text {^  cell \(ebtaper_slice\) \{$}] cell_start cell_end
    set head [string range $slice_text 0 [expr {$cell_start - 1}]]
    if {![regsub -line {^library \(ebtaper_slice_(\S+)\) \{$} $head "library (${name}_\\1) \{" head]} {
        error "bank: the slice's library has no library line"
    }
    if {![regexp -line "^library \\(${name}_$corner\\) \\\{$" $head]} {
        error "bank: the slice's library is not of corner $corner"
    }
    set head [regsub {^/\*.*?\*/\n} $head \
        "/* ${name}_$corner: written by char/bank.tcl from the slice's library for $count slices; do not edit */\n"]
    set cell [string range $slice_text $cell_start $cell_end]
    set leakage [attribute $cell cell_leakage_power]

    set lines [list [string trimright $head \n] \
        "  type (bus$count) \{" "    base_type : array;" "    data_type : bit;" \
        "    bit_width : $count;" "    bit_from : $top;" "    bit_to : 0;" "    downto : true;" "  \}" \
        "  cell ($name) \{" "    area : [format %.4f [expr {$width * $height}]];" \
        "    cell_leakage_power : [format %.6g [expr {$count * $leakage}]];"]
    if {![regexp -line {^    pin \(} $cell]} {error "bank: the slice has no pin"}
    lappend lines {*}[leakage $cell $vectors $count]

    lassign [group $cell {^    latch \(IQ, IQN\) \{$}] from to
    set latch [string range $cell $from $to]
    lappend lines [string map [list "latch (IQ, IQN)" "latch_bank (IQ, IQN, $count)"] $latch]

    # each pin group of the slice as a bus
    set start 0
    set pins 0
    while {[regexp -start $start -indices -line {^    pin \((\w+)\) \{$} $cell at pin_at]} {
        set pin [string range $cell {*}$pin_at]
        lassign [group $cell "^    pin \\($pin\\) \\\{\$" $start] from to
        set body [string range $cell $from $to]
        regsub {^    pin \((\w+)\) \{\n} $body "    bus (\\1) \{\n      bus_type : bus$count;\n" body
        lappend lines $body
        set start [expr {$to + 1}]
        incr pins
    }
    if {$pins == 0} {error "bank: the slice has no pin"}
    lappend lines "  \}" "\}"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "bank.tcl"} {
    if {[llength $argv] ni {5 6}} {
        puts stderr "usage: tclsh char/bank.tcl SLICE_LIB BANK N LEF OUT.lib \[CONFIG\]"
        exit 2
    }
    lassign $argv slice_lib name count lef out config
    if {[catch {
        if {![regexp {ebtaper_slice_(\w+)\.lib$} $slice_lib -> corner]} {
            error "bank: $slice_lib is no slice library of a corner"
        }
        if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [::jobs::read_file $lef] -> width height]} {
            error "bank: no SIZE in $lef"
        }
        if {$config eq ""} {
            set vectors [::bank::walk_vectors $count]
        } else {
            set vectors [::bank::config_vectors [::jobs::read_file $config] $name]
        }
        set text [::bank::library [::jobs::read_file $slice_lib] $name $count [list $width $height] \
            $corner $vectors]
        file mkdir [file dirname $out]
        set fd [open $out w]
        puts $fd $text
        close $fd
    } message]} {
        puts stderr $message
        exit 1
    }
}
