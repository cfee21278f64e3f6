#!/usr/bin/env tclsh
# Liberty reader, and the completeness and sanity checks of our cell library.
#
# The reader turns a file into nested dicts: a group holds its type, arguments,
# line and items, and each item is a simple attribute, a complex attribute or
# another group, in file order.  The checks report findings as text lines; a
# file that cannot be read or parsed is a finding too, so it never passes.
#
# usage: tclsh char/libcheck.tcl complete LIB...
#        tclsh char/libcheck.tcl sanity LIB...

namespace eval ::libcheck {
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable power_tables {rise_power fall_power}
    variable load_variable total_output_net_capacitance

    # One token per match; the last branch catches what no other one takes
    variable token_pattern [join {
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {//[^\n]*}
        {"(?:[^"\\]|\\.)*"}
        {\\[ \t]*\r?\n}
        {[(){}:;,]}
        {(?:[^\s(){}:;,"\\/]|/(?![*/]))+}
        {\s+}
        {.}
    } |]
}

# Reader

proc ::libcheck::tokens {text} {
    variable token_pattern
    set tokens {}
    set line 1
    foreach token [regexp -all -inline $token_pattern $text] {
        set first [string index $token 0]
        set start $line
        incr line [regexp -all {\n} $token]
        switch -regexp -- $token {
            {^\s} - {^\\\s} - {^/[*/]} {}
            {^".*"$} {
                regsub -all {\\[ \t]*\r?\n} [string range $token 1 end-1] {} value
                lappend tokens [list string $value $start]
            }
            {^[(){}:;,]$} {
                lappend tokens [list $token $token $start]
            }
            {^["/\\]$} {
                set what [dict get {\" "unterminated string" / "unterminated comment" \\ "stray backslash"} $first]
                error "line $start: $what"
            }
            default {
                lappend tokens [list word $token $start]
            }
        }
    }
    lappend tokens [list end {} $line]
    return $tokens
}

proc ::libcheck::parse {text} {
    variable stream [tokens $text]
    variable at 0

    lassign [next] kind name line
    if {$kind ne "word" || $name ne "library"} {
        error "line $line: the file does not begin with a library group"
    }
    set library [statement $name $line]
    if {[dict get $library kind] ne "group"} {
        error "line $line: library is not a group"
    }
    lassign [next] kind value line
    if {$kind ne "end"} {
        error "line $line: '$value' after the end of the library group"
    }
    return $library
}

proc ::libcheck::next {} {
    variable stream
    variable at
    set token [lindex $stream $at]
    if {[lindex $token 0] ne "end"} {incr at}
    return $token
}

proc ::libcheck::peek {} {
    variable stream
    variable at
    return [lindex $stream $at 0]
}

proc ::libcheck::value_token {context} {
    lassign [next] kind value line
    if {$kind ni {word string}} {
        error "line $line: expected a value $context, found [describe $kind $value]"
    }
    return $value
}

proc ::libcheck::describe {kind value} {
    if {$kind eq "end"} {return "the end of the file"}
    return '$value'
}

# One attribute or group whose name was just read
proc ::libcheck::statement {name line} {
    lassign [next] kind value next_line
    switch -- $kind {
        : {
            set value [value_token "for $name"]
            if {[peek] eq ";"} next
            return [dict create kind simple name $name value $value line $line]
        }
        ( {
            set arguments [arguments $name]
            if {[peek] eq "\{"} {
                next
                return [dict create kind group type $name args $arguments line $line \
                    items [items $name $line]]
            }
            if {[peek] eq ";"} next
            return [dict create kind complex name $name args $arguments line $line]
        }
        default {
            error "line $next_line: expected ':' or '(' after $name, found [describe $kind $value]"
        }
    }
}

proc ::libcheck::arguments {name} {
    set arguments {}
    if {[peek] eq ")"} {
        next
        return $arguments
    }
    while 1 {
        lappend arguments [value_token "in the arguments of $name"]
        lassign [next] kind value line
        if {$kind eq ")"} {return $arguments}
        if {$kind ne ","} {
            error "line $line: expected ',' or ')' in the arguments of $name, found [describe $kind $value]"
        }
    }
}

proc ::libcheck::items {type opened} {
    set items {}
    while 1 {
        lassign [next] kind name line
        switch -- $kind {
            \} {return $items}
            end {error "line $line: end of the file inside group $type opened on line $opened"}
            word {lappend items [statement $name $line]}
            default {error "line $line: expected a name in group $type, found [describe $kind $name]"}
        }
    }
}

proc ::libcheck::read {file} {
    if {[catch {open $file} fd]} {
        error "$file: cannot be read"
    }
    set text [::read $fd]
    close $fd
    if {[catch {parse $text} library]} {
        error "$file: parse error at $library"
    }
    return $library
}

# Access

proc ::libcheck::groups {group type} {
    set found {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "group" && [dict get $item type] eq $type} {
            lappend found $item
        }
    }
    return $found
}

# The groups of a type whose first argument is name
proc ::libcheck::named {group type name} {
    set found {}
    foreach item [groups $group $type] {
        if {[lindex [dict get $item args] 0] eq $name} {lappend found $item}
    }
    return $found
}

# Values of every simple attribute called name
proc ::libcheck::attributes {group name} {
    set values {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "simple" && [dict get $item name] eq $name} {
            lappend values [dict get $item value]
        }
    }
    return $values
}

proc ::libcheck::complex {group name} {
    set found {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "complex" && [dict get $item name] eq $name} {
            lappend found [dict get $item args]
        }
    }
    return $found
}

proc ::libcheck::name {group} {
    return [lindex [dict get $group args] 0]
}

# A finite decimal number; Tcl alone would also take hex, inf and nan
proc ::libcheck::number {value} {
    return [expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
        && abs(double($value)) < 1e300}]
}

# Pins of a cell as {name direction} pairs; a pin group may name several
proc ::libcheck::pins {cell} {
    set pins {}
    foreach pin [groups $cell pin] {
        set direction [lindex [attributes $pin direction] end]
        foreach name [dict get $pin args] {
            lappend pins $name $direction
        }
    }
    return $pins
}

proc ::libcheck::pin_groups {cell name} {
    set found {}
    foreach pin [groups $cell pin] {
        if {$name in [dict get $pin args]} {lappend found $pin}
    }
    return $found
}

proc ::libcheck::inputs {cell} {
    set names {}
    foreach {name direction} [pins $cell] {
        if {$direction eq "input"} {lappend names $name}
    }
    return $names
}

proc ::libcheck::outputs {cell} {
    set names {}
    foreach {name direction} [pins $cell] {
        if {$direction eq "output"} {lappend names $name}
    }
    return $names
}

# Timing or internal_power groups of an output that relate to an input
proc ::libcheck::related {pin type input} {
    set found {}
    foreach group [groups $pin $type] {
        set related [lindex [attributes $group related_pin] end]
        if {$input in [split $related]} {lappend found $group}
    }
    return $found
}

# Tables

proc ::libcheck::numbers {text} {
    set values {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![number $field]} {
            error "'$field' is not a number"
        }
        lappend values $field
    }
    return $values
}

# A table's axes and rows: dict of variables, indexes and rows.  Indexes come
# from the table or else from its template; errors describe the flaw.
proc ::libcheck::table {library table} {
    set template_name [name $table]
    set variables {}
    set indexes {}
    if {$template_name ne "scalar"} {
        set templates {}
        foreach item [dict get $library items] {
            if {[dict get $item kind] eq "group" && [string match *_template [dict get $item type]]
                    && [name $item] eq $template_name} {
                lappend templates $item
            }
        }
        if {[llength $templates] == 0} {
            error "template $template_name is not defined"
        }
        if {[llength $templates] > 1} {
            error "template $template_name is defined [llength $templates] times"
        }
        set template [lindex $templates 0]
        foreach axis {1 2 3} {
            set variable [lindex [attributes $template variable_$axis] end]
            if {$variable eq ""} break
            lappend variables $variable
            set index [lindex [complex $table index_$axis] end]
            if {$index eq ""} {
                set index [lindex [complex $template index_$axis] end]
            }
            if {$index eq ""} {
                error "no index_$axis for $variable"
            }
            if {[catch {numbers [join $index ,]} values]} {
                error "index_$axis: $values"
            }
            foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] {
                if {$value <= $previous} {
                    error "index_$axis does not grow at $value"
                }
            }
            lappend indexes $values
        }
        if {[llength $variables] == 0} {
            error "template $template_name has no variable_1"
        }
        if {[llength $variables] > 2} {
            error "three-dimensional tables are not read"
        }
    }

    set rows [complex $table values]
    if {[llength $rows] != 1} {
        error "values is given [llength $rows] times"
    }
    set rows [lindex $rows 0]
    set expected 1
    foreach index $indexes {set expected [expr {$expected * [llength $index]}]}
    set parsed {}
    set count 0
    foreach row $rows {
        if {[catch {numbers $row} values]} {
            error "values: $values"
        }
        lappend parsed $values
        incr count [llength $values]
    }
    set shape [join [lmap index $indexes {llength $index}] " x "]
    if {$count != $expected} {
        error "values has $count entries, index [expr {$shape eq "" ? "scalar" : $shape}] needs $expected"
    }
    if {[llength $indexes] == 2} {
        set width [llength [lindex $indexes 1]]
        foreach values $parsed {
            if {[llength $values] != $width} {
                error "values has a row of [llength $values] entries, index_2 has $width"
            }
        }
    } else {
        set parsed [list [concat {*}$parsed]]
    }
    return [dict create variables $variables indexes $indexes rows $parsed]
}

# Input states

# A when string as a dict input -> 0/1 naming every input exactly once
proc ::libcheck::state {when inputs} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_\[\]]*|\S} $when]
    set assignment {}
    set depth 0
    set expect literal
    for {set i 0} {$i < [llength $tokens]} {incr i} {
        set token [lindex $tokens $i]
        if {$token in {& *}} {
            if {$expect ne "either"} {error "'$when' has an operator out of place"}
            set expect literal
            continue
        }
        if {$token eq "("} {
            incr depth
            set expect literal
            continue
        }
        if {$token eq ")"} {
            if {$expect ne "either" || $depth == 0} {error "'$when' has unbalanced parentheses"}
            incr depth -1
            continue
        }
        set level 1
        if {$token eq "!"} {
            set level 0
            incr i
            set token [lindex $tokens $i]
        }
        if {![regexp {^[A-Za-z_]} $token]} {
            error "'$when' is not a product of single inputs"
        }
        if {[lindex $tokens $i+1] eq "'"} {
            if {$level == 0} {error "'$when' negates an input twice"}
            set level 0
            incr i
        }
        if {$token ni $inputs} {
            error "'$when' names $token, which is not an input"
        }
        if {[dict exists $assignment $token]} {
            error "'$when' names $token twice"
        }
        dict set assignment $token $level
        set expect either
    }
    if {$depth != 0 || ($expect eq "literal" && [llength $inputs] > 0)} {
        error "'$when' is not complete"
    }
    foreach input $inputs {
        if {![dict exists $assignment $input]} {
            error "'$when' leaves $input open"
        }
    }
    return $assignment
}

proc ::libcheck::state_key {assignment inputs} {
    return [join [lmap input $inputs {dict get $assignment $input}] ""]
}

proc ::libcheck::state_text {key inputs} {
    if {[llength $inputs] == 0} {
        return "its one state"
    }
    set literals {}
    foreach input $inputs level [split $key ""] {
        lappend literals [expr {$level ? $input : "!$input"}]
    }
    return [join $literals &]
}

# Checks

proc ::libcheck::cells {library} {
    return [groups $library cell]
}

proc ::libcheck::check_value {group attribute where positive} {
    set values [attributes $group $attribute]
    if {[llength $values] == 0} {
        return [list "$where has no $attribute"]
    }
    if {[llength $values] > 1} {
        return [list "$where has $attribute [llength $values] times"]
    }
    set value [lindex $values 0]
    if {![number $value] || ($positive && $value <= 0)} {
        return [list "$where has $attribute '$value'"]
    }
    return {}
}

proc ::libcheck::check_leakage {cell where inputs} {
    set findings [check_value $cell cell_leakage_power $where 1]
    set seen {}
    foreach group [groups $cell leakage_power] {
        set whens [attributes $group when]
        if {[llength $whens] == 0 && [llength $inputs] == 0} {
            set whens [list ""]
        }
        if {[llength $whens] != 1} {
            lappend findings "$where has a leakage_power without one when"
            continue
        }
        set when [lindex $whens 0]
        if {[catch {state $when $inputs} assignment]} {
            lappend findings "$where leakage_power: $assignment"
            continue
        }
        set key [state_key $assignment $inputs]
        if {[dict exists $seen $key]} {
            lappend findings "$where has leakage_power for [state_text $key $inputs] twice"
        }
        dict set seen $key 1
        lappend findings {*}[check_value $group value "$where leakage_power '$when'" 1]
    }
    set states [expr {1 << [llength $inputs]}]
    for {set state 0} {$state < $states} {incr state} {
        set key [string range [format %032b $state] [expr {32 - [llength $inputs]}] end]
        if {![dict exists $seen $key]} {
            lappend findings "$where has no leakage_power for [state_text $key $inputs]"
        }
    }
    return $findings
}

proc ::libcheck::check_tables {library group where types} {
    set findings {}
    foreach type $types {
        set tables [groups $group $type]
        if {[llength $tables] == 0} {
            lappend findings "$where has no $type table"
        }
        foreach table $tables {
            if {[catch {table $library $table} message]} {
                lappend findings "$where $type (line [dict get $table line]): $message"
            }
        }
    }
    return $findings
}

proc ::libcheck::check_cell {library cell} {
    variable delay_tables
    variable power_tables
    set where "cell [name $cell]"
    set findings [check_value $cell area $where 1]
    set outputs [outputs $cell]
    if {[llength $outputs] == 0} {
        return $findings
    }

    foreach {pin direction} [pins $cell] {
        if {$direction ni {input output}} {
            lappend findings "$where pin $pin has direction '$direction'"
        }
    }
    set inputs [inputs $cell]
    foreach input $inputs {
        foreach pin [pin_groups $cell $input] {
            lappend findings {*}[check_value $pin capacitance "$where input $input" 1]
        }
    }
    lappend findings {*}[check_leakage $cell $where $inputs]

    foreach output $outputs {
        set pin [lindex [pin_groups $cell $output] 0]
        if {[llength [attributes $pin function]] != 1} {
            lappend findings "$where output $output has no function"
        }
        foreach input $inputs {
            set arc "$where arc $input->$output"
            set timings [related $pin timing $input]
            if {[llength $timings] == 0} {
                lappend findings "$arc has no timing group"
            }
            foreach timing $timings {
                lappend findings {*}[check_tables $library $timing $arc $delay_tables]
            }
            set powers [related $pin internal_power $input]
            if {[llength $powers] == 0} {
                lappend findings "$arc has no internal_power"
            }
            foreach power $powers {
                lappend findings {*}[check_tables $library $power "$arc internal_power" $power_tables]
            }
        }
    }
    return $findings
}

# Findings of the completeness check over one corner's file or several
proc ::libcheck::complete {files} {
    set findings {}
    set lists {}
    foreach file $files {
        if {[catch {read $file} library]} {
            lappend findings $library
            continue
        }
        set names {}
        set cells [cells $library]
        if {[llength $cells] == 0} {
            lappend findings "$file: no cells"
        }
        foreach cell $cells {
            set cell_name [name $cell]
            if {$cell_name in $names} {
                lappend findings "$file: cell $cell_name is defined twice"
            }
            lappend names $cell_name
            foreach finding [check_cell $library $cell] {
                lappend findings "$file: $finding"
            }
        }
        lappend lists $file $names
    }
    foreach {file names} $lists {
        foreach {other other_names} $lists {
            foreach name $names {
                if {$name ni $other_names} {
                    lappend findings "$other: has no cell $name, which $file has"
                }
            }
        }
    }
    return $findings
}

# Rows along the load axis of a table, each as {label loads values}
proc ::libcheck::load_rows {library table} {
    variable load_variable
    set data [table $library $table]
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

# Findings of the sanity check: delays and slews grow strictly with load
proc ::libcheck::sanity {files} {
    variable delay_tables
    set findings {}
    set ::libcheck::tables_seen 0
    foreach file $files {
        if {[catch {read $file} library]} {
            lappend findings $library
            continue
        }
        set count 0
        foreach cell [cells $library] {
            foreach pin [groups $cell pin] {
                foreach timing [groups $pin timing] {
                    set related [lindex [attributes $timing related_pin] end]
                    set where "cell [name $cell] arc [join $related ,]->[name $pin]"
                    foreach type $delay_tables {
                        foreach table [groups $timing $type] {
                            incr count
                            set label "$file: $where $type (line [dict get $table line])"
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
        }
        if {$count == 0} {
            lappend findings "$file: no delay or slew tables"
        }
        incr ::libcheck::tables_seen $count
    }
    return $findings
}

proc ::libcheck::main {arguments} {
    set check [lindex $arguments 0]
    set files [lrange $arguments 1 end]
    if {$check ni {complete sanity} || [llength $files] == 0} {
        puts stderr "usage: tclsh char/libcheck.tcl complete|sanity LIB..."
        return 2
    }
    set findings [$check $files]
    if {[llength $findings] > 0} {
        foreach finding $findings {puts stderr $finding}
        return 1
    }
    if {$check eq "complete"} {
        set cells [llength [cells [read [lindex $files 0]]]]
        puts "complete: no findings, $cells cells in [join $files {, }]"
    } else {
        puts "sanity: no findings, $::libcheck::tables_seen delay and slew tables in [join $files {, }]"
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "libcheck.tcl"} {
    exit [::libcheck::main $argv]
}
