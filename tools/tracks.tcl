# Track checks: the template against the technology LEF and the cells' pins

namespace eval ::tracks {}

proc ::tracks::read_lef {lef} {
    if {![file readable $lef]} {
        error "tracks: LEF $lef is missing or unreadable"
    }
    set fd [open $lef]
    set text [read $fd]
    close $fd
    return $text
}

proc ::tracks::number {value} {
    return [string is double -strict $value]
}

# Routing layers of a technology LEF: name -> {direction pitch}
proc ::tracks::tech_layers {lef} {
    set layers {}
    set layer ""
    foreach line [split [read_lef $lef] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$layer eq ""} {
            if {[lindex $words 0] eq "LAYER" && [llength $words] == 2} {
                set layer [lindex $words 1]
                set fields {}
            }
            continue
        }
        switch -- [lindex $words 0] {
            TYPE - DIRECTION {
                if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                    error "tracks: garbled [lindex $words 0] of $layer in $lef: [string trim $line]"
                }
                dict set fields [lindex $words 0] [string tolower [lindex $words 1]]
            }
            PITCH {
                set values [lrange $words 1 end-1]
                if {[lindex $words end] ne ";" || [llength $values] ni {1 2}
                        || ![number [lindex $values 0]] || ![number [lindex $values end]]
                        || [lindex $values 0] <= 0 || [lindex $values end] <= 0} {
                    error "tracks: garbled PITCH of $layer in $lef: [string trim $line]"
                }
                dict set fields PITCH $values
            }
            END {
                if {[lindex $words 1] ne $layer} continue
                if {[dict exists $fields TYPE] && [dict get $fields TYPE] eq "routing"} {
                    foreach field {DIRECTION PITCH} {
                        if {![dict exists $fields $field]} {
                            error "tracks: routing layer $layer in $lef has no $field"
                        }
                    }
                    # PITCH x y: the tracks of a horizontal layer step in y
                    set direction [dict get $fields DIRECTION]
                    set pitch [dict get $fields PITCH]
                    if {$direction eq "horizontal"} {
                        set pitch [lindex $pitch end]
                    } elseif {$direction eq "vertical"} {
                        set pitch [lindex $pitch 0]
                    } else {
                        error "tracks: routing layer $layer in $lef runs $direction"
                    }
                    dict set layers $layer [list direction $direction pitch $pitch]
                }
                set layer ""
            }
        }
    }
    return $layers
}

# The template's layers whose direction and pitch match the LEF's
proc ::tracks::compare {template lef} {
    set layers [tech_layers $lef]
    set checked {}
    dict for {name track} [dict get $template tracks] {
        set found ""
        foreach layer [dict keys $layers] {
            if {[string equal -nocase $layer $name]} {set found $layer}
        }
        if {$found eq ""} {
            error "tracks: no routing layer $name in $lef"
        }
        set direction [dict get $layers $found direction]
        set pitch [dict get $layers $found pitch]
        if {$direction ne [dict get $track direction]} {
            error "tracks: $name runs $direction in $lef, [dict get $track direction] in the template"
        }
        if {$pitch != [dict get $track pitch]} {
            error "tracks: $name pitch is $pitch in $lef, [dict get $track pitch] in the template"
        }
        lappend checked $name
    }
    return $checked
}

# Macros of a cell LEF: name -> {class size pins}, where pins holds
# name -> {use rects} and rects a list of {layer x1 y1 x2 y2}
proc ::tracks::cells {lef} {
    set macros {}
    set macro ""
    foreach line [split [read_lef $lef] \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$macro eq ""} {
            if {$key eq "MACRO" && [llength $words] == 2} {
                set macro [lindex $words 1]
                set cell [dict create class "" size {} pins {}]
                set pin ""
                set layer ""
                set obstruction 0
            }
            continue
        }
        switch -- $key {
            CLASS {
                if {$pin eq "" && !$obstruction} {
                    dict set cell class [lrange $words 1 end-1]
                }
            }
            SIZE {
                if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                        || ![number [lindex $words 1]] || ![number [lindex $words 3]]} {
                    error "tracks: garbled SIZE of $macro in $lef: [string trim $line]"
                }
                dict set cell size [list [lindex $words 1] [lindex $words 3]]
            }
            PIN {
                set pin [lindex $words 1]
                dict set cell pins $pin {use signal rects {}}
            }
            USE {
                if {$pin ne ""} {
                    dict set cell pins $pin use [string tolower [lindex $words 1]]
                }
            }
            OBS {
                set obstruction 1
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {[llength $words] != 6 || [lindex $words 5] ne ";"
                        || ![number [lindex $words 1]] || ![number [lindex $words 2]]
                        || ![number [lindex $words 3]] || ![number [lindex $words 4]]} {
                    error "tracks: garbled RECT of $macro in $lef: [string trim $line]"
                }
                if {$pin ne "" && !$obstruction} {
                    set rects [dict get $cell pins $pin rects]
                    lappend rects [list $layer {*}[lrange $words 1 4]]
                    dict set cell pins $pin rects $rects
                }
            }
            END {
                set name [lindex $words 1]
                if {$name eq ""} {
                    set obstruction 0
                } elseif {$name eq $pin} {
                    set pin ""
                } elseif {$name eq $macro} {
                    if {[dict get $cell size] eq ""} {
                        error "tracks: $macro in $lef has no SIZE"
                    }
                    dict set macros $macro $cell
                    set macro ""
                }
            }
        }
    }
    if {$macro ne ""} {
        error "tracks: $macro in $lef has no END"
    }
    return $macros
}

# Row cells of a cell LEF, CLASS CORE without a subclass
proc ::tracks::row_cells {lef} {
    set names {}
    dict for {name cell} [cells $lef] {
        if {[dict get $cell class] eq "CORE"} {lappend names $name}
    }
    return $names
}

# Nanometres, so that track positions are whole numbers
proc ::tracks::nm {value} {
    return [expr {round($value * 1000)}]
}

# Does a track of offset + k * pitch fall in [low, high]
proc ::tracks::hits {offset pitch low high} {
    set first [expr {$offset - (($offset - $low) / $pitch) * $pitch}]
    return [expr {$first <= $high}]
}

# Signal pins of the row cells in a cell LEF, cell -> pins.  Fails unless
# each pin holds a crossing of the pin layer's tracks and the next layer's
# in both row orientations, or is one of listed (CELL/PIN, the pins of the
# project's miss rows), and fails too if a listed pin of the LEF holds one.
proc ::tracks::access {template lef {listed {}}} {
    set pin_layer [dict get $template pin layer]
    set layers [dict keys [dict get $template tracks]]
    set above [lindex $layers [expr {[lsearch -exact $layers $pin_layer] + 1}]]
    if {$pin_layer ni $layers || $above eq ""} {
        error "tracks: the template has no tracks of $pin_layer and the layer above it"
    }

    # The flow lays the tracks from the die's origin and starts the core a
    # whole number of sites and rows from it, so every cell sees the same
    # tracks only if the site is a whole number of pitches each way.
    set grid {}
    foreach layer [list $pin_layer $above] {
        set track [dict get $template tracks $layer]
        set axis [dict get {vertical x horizontal y} [dict get $track direction]]
        set side [dict get {x width y height} $axis]
        set size [dict get $template site $side]
        set pitch [nm [dict get $track pitch]]
        if {[nm $size] % $pitch != 0} {
            error "tracks: the site's $side $size is no whole number of $layer pitches ([dict get $track pitch])"
        }
        dict set grid $axis [list [nm [dict get $track offset]] $pitch]
    }
    if {[dict size $grid] != 2} {
        error "tracks: $pin_layer and $above run the same way"
    }
    lassign [dict get $grid x] x_offset x_pitch
    lassign [dict get $grid y] y_offset y_pitch

    set result {}
    set missing {}
    set cells [cells $lef]
    foreach name [row_cells $lef] {
        set height [nm [lindex [dict get $cells $name size] 1]]
        set signals {}
        dict for {pin data} [dict get $cells $name pins] {
            if {[dict get $data use] in {power ground}} continue
            lappend signals $pin

            # rows alternate R0 and MX, and a flipped cell sees its tracks
            # from its top edge
            foreach row {R0 MX} y_start [list $y_offset [expr {$height - $y_offset}]] {
                set found 0
                foreach rect [dict get $data rects] {
                    lassign $rect layer x1 y1 x2 y2
                    if {![string equal -nocase $layer $pin_layer]} continue
                    lassign [lsort -integer [list [nm $x1] [nm $x2]]] left right
                    lassign [lsort -integer [list [nm $y1] [nm $y2]]] bottom top
                    if {[hits $x_offset $x_pitch $left $right]
                            && [hits $y_start $y_pitch $bottom $top]} {
                        set found 1
                        break
                    }
                }
                if {!$found} {
                    lappend missing [expr {$row eq "R0" ? "$name/$pin" : "$name/$pin (flipped)"}]
                    break
                }
            }
        }
        if {[llength $signals] == 0} {
            error "tracks: row cell $name in $lef has no signal pin"
        }
        dict set result $name $signals
    }
    if {[dict size $result] == 0} {
        error "tracks: no row cell in $lef"
    }
    set unlisted {}
    set found {}
    foreach pin $missing {
        set name [lindex $pin 0]
        lappend found $name
        if {$name ni $listed} {lappend unlisted $pin}
    }
    if {[llength $unlisted]} {
        error "tracks: no $pin_layer and $above tracks cross on [join $unlisted {, }] in $lef"
    }
    foreach pin $listed {
        lassign [split $pin /] name signal
        if {[dict exists $result $name] && $signal in [dict get $result $name] && $pin ni $found} {
            error "tracks: $pin is listed as a miss but holds a crossing in $lef"
        }
    }
    return $result
}
