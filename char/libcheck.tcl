#!/usr/bin/env tclsh
# Sanity checks of our Liberty that the sign-off leaves to us: leakage of
# every input state, an internal_power group for every arc, and delays and
# slews that grow with load along every table row.  Findings are text lines;
# a file that cannot be read or parsed is a finding too, so it never passes.
#
# usage: tclsh char/libcheck.tcl sanity LIB...

source [file join [file dirname [file normalize [info script]]] liberty_reader.tcl]

namespace eval ::libcheck {
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
    variable load_variable total_output_net_capacitance
    variable tables_seen 0
}

# Leakage and energy

proc ::libcheck::check_value {group attribute where positive} {
    set values [::libreader::attributes $group $attribute]
    if {[llength $values] == 0} {
        return [list "$where has no $attribute"]
    }
    if {[llength $values] > 1} {
        return [list "$where has $attribute [llength $values] times"]
    }
    set value [lindex $values 0]
    if {![::libreader::number $value] || ($positive && $value <= 0)} {
        return [list "$where has $attribute '$value'"]
    }
    return {}
}

# Latch and flip-flop groups of a cell, each storing one bit
proc ::libcheck::state_bits {cell} {
    return [expr {[llength [::libreader::groups $cell latch]] + [llength [::libreader::groups $cell ff]]}]
}

# Leakage of every input state.  In a latch or flip-flop a state in which the
# cell holds its outputs may be split by the outputs' levels instead, so that
# such an input state needs a group for each value that the cell can store:
# two for each latch or flip-flop group.
proc ::libcheck::check_leakage {cell where inputs outputs} {
    set findings [check_value $cell cell_leakage_power $where 1]
    set bits [state_bits $cell]
    set stored [expr {$bits > 0}]
    set seen {}
    foreach group [::libreader::groups $cell leakage_power] {
        set whens [::libreader::attributes $group when]
        if {[llength $whens] == 0 && [llength $inputs] == 0} {
            set whens [list ""]
        }
        if {[llength $whens] != 1} {
            lappend findings "$where has a leakage_power without one when"
            continue
        }
        set when [lindex $whens 0]
        set held ""
        if {[catch {::libreader::state $when $inputs} assignment]} {
            if {!$stored || [catch {::libreader::state $when [concat $inputs $outputs]} full]} {
                lappend findings "$where leakage_power: $assignment"
                continue
            }
            set assignment $full
            set held [::libreader::state_key $full $outputs]
        }
        set key [::libreader::state_key $assignment $inputs]
        set text [::libreader::state_text $key $inputs]
        if {[dict exists $seen $key $held]} {
            lappend findings "$where has leakage_power for $text[expr {$held eq "" ? "" : " at $held"}] twice"
        }
        dict set seen $key $held 1
        lappend findings {*}[check_value $group value "$where leakage_power '$when'" 1]
    }
    set levels [expr {1 << $bits}]
    set states [expr {1 << [llength $inputs]}]
    for {set state 0} {$state < $states} {incr state} {
        set key [string range [format %032b $state] [expr {32 - [llength $inputs]}] end]
        set text [::libreader::state_text $key $inputs]
        if {![dict exists $seen $key]} {
            lappend findings "$where has no leakage_power for $text"
            continue
        }
        set split [dict keys [dict get $seen $key]]
        if {"" in $split && [llength $split] > 1} {
            lappend findings "$where has leakage_power for $text both whole and split by output"
        } elseif {"" ni $split && [llength $split] < $levels} {
            lappend findings "$where has leakage_power for $text at only [join [lsort $split] {, }]"
        }
    }
    return $findings
}

proc ::libcheck::check_tables {library group where types} {
    set findings {}
    foreach type $types {
        set tables [::libreader::groups $group $type]
        if {[llength $tables] == 0} {
            lappend findings "$where has no $type table"
        }
        foreach table $tables {
            if {[catch {::libreader::table $library $table} message]} {
                lappend findings "$where $type (line [dict get $table line]): $message"
            }
        }
    }
    return $findings
}

# Leakage of every state and internal_power of every arc of a logic cell,
# and in a latch or flip-flop the energy of every input's toggles that move
# no output
proc ::libcheck::check_power {library cell} {
    variable power_tables
    set where "cell [::libreader::name $cell]"
    set outputs [::libreader::outputs $cell]
    if {[llength $outputs] == 0} {
        return {}
    }
    set inputs [::libreader::inputs $cell]
    set findings [check_leakage $cell $where $inputs $outputs]
    if {[state_bits $cell]} {
        foreach input $inputs {
            set pin [lindex [::libreader::pin_groups $cell $input] 0]
            set powers [::libreader::groups $pin internal_power]
            if {[llength $powers] == 0} {
                lappend findings "$where input $input has no internal_power"
            }
            foreach power $powers {
                if {[llength [::libreader::attributes $power when]] != 1} {
                    lappend findings "$where input $input internal_power has no one when"
                }
                lappend findings {*}[check_tables $library $power \
                    "$where input $input internal_power" $power_tables]
            }
        }
    }

    # the energy tables of an arc are those of the edges that its delay
    # tables give, both for an arc without delay tables
    foreach output $outputs {
        set pin [lindex [::libreader::pin_groups $cell $output] 0]
        foreach input $inputs {
            set arc "$where arc $input->$output"
            set types {}
            foreach timing [::libreader::related $pin timing $input] {
                foreach {delay energy} {cell_rise rise_power cell_fall fall_power} {
                    if {[llength [::libreader::groups $timing $delay]]} {lappend types $energy}
                }
            }
            if {[llength $types] == 0} {set types $power_tables}
            set powers [::libreader::related $pin internal_power $input]
            if {[llength $powers] == 0} {
                lappend findings "$arc has no internal_power"
            }
            foreach power $powers {
                lappend findings {*}[check_tables $library $power "$arc internal_power" \
                    [lsort -unique $types]]
            }
        }
    }
    return $findings
}

# Growth with load

# Rows along the load axis of a table, each as {label loads values}
proc ::libcheck::load_rows {library table} {
    variable load_variable
    set data [::libreader::table $library $table]
    set variables [dict get $data variables]
    set indexes [dict get $data indexes]
    set rows [dict get $data rows]
    set axis [lsearch -exact $variables $load_variable]
    if {$axis < 0} {
        error "no axis is $load_variable"
    }
    if {[llength $variables] == 1} {
        return [list [list "" [lindex $indexes 0] [lindex $rows 0]]]
    }
    set other [lindex $variables 1-$axis]
    set others [lindex $indexes 1-$axis]
    set loads [lindex $indexes $axis]
    set result {}
    if {$axis == 1} {
        foreach value $others row $rows {
            lappend result [list "$other $value" $loads $row]
        }
    } else {
        for {set k 0} {$k < [llength $others]} {incr k} {
            set row [lmap values $rows {lindex $values $k}]
            lappend result [list "$other [lindex $others $k]" $loads $row]
        }
    }
    return $result
}

# Delays and slews of a cell that do not grow strictly with load
proc ::libcheck::check_growth {library cell} {
    variable delay_tables
    variable tables_seen
    set findings {}
    foreach pin [::libreader::groups $cell pin] {
        foreach timing [::libreader::groups $pin timing] {
            set related [lindex [::libreader::attributes $timing related_pin] end]
            set where "cell [::libreader::name $cell] arc [join $related ,]->[::libreader::name $pin]"
            foreach type $delay_tables {
                foreach table [::libreader::groups $timing $type] {
                    incr tables_seen
                    set label "$where $type (line [dict get $table line])"
                    if {[catch {load_rows $library $table} rows]} {
                        lappend findings "$label: $rows"
                        continue
                    }
                    foreach row $rows {
                        lassign $row name loads values
                        foreach load_1 [lrange $loads 0 end-1] load_2 [lrange $loads 1 end] \
                                value_1 [lrange $values 0 end-1] value_2 [lrange $values 1 end] {
                            if {$value_2 <= $value_1} {
                                lappend findings "$label at $name: $value_2 at load $load_2 does not exceed $value_1 at load $load_1"
                            }
                        }
                    }
                }
            }
        }
    }
    return $findings
}

# Findings over one corner's file or several
proc ::libcheck::sanity {files} {
    variable tables_seen
    set findings {}
    set tables_seen 0
    foreach file $files {
        if {[catch {::libreader::read $file} library]} {
            lappend findings $library
            continue
        }
        set before $tables_seen
        foreach cell [::libreader::cells $library] {
            foreach finding [concat [check_power $library $cell] [check_growth $library $cell]] {
                lappend findings "$file: $finding"
            }
        }
        if {$tables_seen == $before} {
            lappend findings "$file: no delay or slew tables"
        }
    }
    return $findings
}

proc ::libcheck::main {arguments} {
    variable tables_seen
    set check [lindex $arguments 0]
    set files [lrange $arguments 1 end]
    if {$check ne "sanity" || [llength $files] == 0} {
        puts stderr "usage: tclsh char/libcheck.tcl sanity LIB..."
        return 2
    }
    set findings [sanity $files]
    if {[llength $findings] > 0} {
        foreach finding $findings {puts stderr $finding}
        return 1
    }
    puts "sanity: no findings, $tables_seen delay and slew tables in [join $files {, }]"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "libcheck.tcl"} {
    exit [::libcheck::main $argv]
}
