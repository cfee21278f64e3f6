# Liberty reader shared by the Verilog writer, the sanity checks and the
# second simulation.
#
# A file becomes nested dicts: a group holds its type, arguments, line and
# items, and each item is a simple attribute, a complex attribute or another
# group, in file order.  Text that cannot be parsed is an error naming its
# line, never a partial result.

namespace eval ::libreader {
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

proc ::libreader::tokens {text} {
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

proc ::libreader::parse {text} {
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

proc ::libreader::next {} {
    variable stream
    variable at
    set token [lindex $stream $at]
    if {[lindex $token 0] ne "end"} {incr at}
    return $token
}

proc ::libreader::peek {} {
    variable stream
    variable at
    return [lindex $stream $at 0]
}

proc ::libreader::value_token {context} {
    lassign [next] kind value line
    if {$kind ni {word string}} {
        error "line $line: expected a value $context, found [describe $kind $value]"
    }
    return $value
}

proc ::libreader::describe {kind value} {
    if {$kind eq "end"} {return "the end of the file"}
    return '$value'
}

# One attribute or group whose name was just read
proc ::libreader::statement {name line} {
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

proc ::libreader::arguments {name} {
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

proc ::libreader::items {type opened} {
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

proc ::libreader::read {file} {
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

proc ::libreader::cells {library} {
    return [groups $library cell]
}

proc ::libreader::groups {group type} {
    set found {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq "group" && [dict get $item type] eq $type} {
            lappend found $item
        }
    }
    return $found
}

# The groups of a type whose first argument is name
proc ::libreader::named {group type name} {
    set found {}
    foreach item [groups $group $type] {
        if {[lindex [dict get $item args] 0] eq $name} {lappend found $item}
    }
    return $found
}

# A field of every attribute of a kind called name
proc ::libreader::fields {group kind name field} {
    set found {}
    foreach item [dict get $group items] {
        if {[dict get $item kind] eq $kind && [dict get $item name] eq $name} {
            lappend found [dict get $item $field]
        }
    }
    return $found
}

# Values of every simple attribute called name
proc ::libreader::attributes {group name} {
    return [fields $group simple $name value]
}

# Arguments of every complex attribute called name
proc ::libreader::complex {group name} {
    return [fields $group complex $name args]
}

proc ::libreader::name {group} {
    return [lindex [dict get $group args] 0]
}

# A finite decimal number; Tcl alone would also take hex, inf and nan
proc ::libreader::number {value} {
    return [expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
        && abs(double($value)) < 1e300}]
}

# Pins of a cell as {name direction} pairs; a pin group may name several
proc ::libreader::pins {cell} {
    set pins {}
    foreach pin [groups $cell pin] {
        set direction [lindex [attributes $pin direction] end]
        foreach name [dict get $pin args] {
            lappend pins $name $direction
        }
    }
    return $pins
}

proc ::libreader::pin_groups {cell name} {
    set found {}
    foreach pin [groups $cell pin] {
        if {$name in [dict get $pin args]} {lappend found $pin}
    }
    return $found
}

proc ::libreader::inputs {cell} {
    set names {}
    foreach {name direction} [pins $cell] {
        if {$direction eq "input"} {lappend names $name}
    }
    return $names
}

proc ::libreader::outputs {cell} {
    set names {}
    foreach {name direction} [pins $cell] {
        if {$direction eq "output"} {lappend names $name}
    }
    return $names
}

# Timing or internal_power groups of an output that relate to an input
proc ::libreader::related {pin type input} {
    set found {}
    foreach group [groups $pin $type] {
        set related [lindex [attributes $group related_pin] end]
        if {$input in [split $related]} {lappend found $group}
    }
    return $found
}

# Tables

proc ::libreader::numbers {text} {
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
proc ::libreader::table {library table} {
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
proc ::libreader::state {when inputs} {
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

proc ::libreader::state_key {assignment inputs} {
    return [join [lmap input $inputs {dict get $assignment $input}] ""]
}

proc ::libreader::state_text {key inputs} {
    if {[llength $inputs] == 0} {
        return "its one state"
    }
    set literals {}
    foreach input $inputs level [split $key ""] {
        lappend literals [expr {$level ? $input : "!$input"}]
    }
    return [join $literals &]
}
