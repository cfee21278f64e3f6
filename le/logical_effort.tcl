# Logical effort: stage and path delay in units of tau, sizes worked back
# from the load, the best number of stages, and the Elmore delay of an RC line
#
# Gate data is a dict gate -> input -> {g G p P}.  The reference table serves
# by default; measured figures come from the fan-out study's file.  A gate in a path is named "nand2" (its
# input A) or "nand2:B".

package provide ebtaper::le 1.0

namespace eval ::ebtaper::le {
    namespace export stage_delay path_effort stage_effort path_delay sizes \
        delay_of_sizes stage_data sum best_stages elmore half_swing_delay read_data \
        read_drives read_cin_ff read_file corners
    variable reference {
        inv {A {g 1.0 p 1.0}}
        nand2 {A {g 1.3333333333333333 p 2.0} B {g 1.3333333333333333 p 2.0}}
        nor2 {A {g 1.6666666666666667 p 2.0} B {g 1.6666666666666667 p 2.0}}
    }
    # ln 2 as the reference rounds it, for the time to half swing
    variable half_swing 0.69
}

# A number that is neither NaN nor infinite
proc ::ebtaper::le::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]
                  && abs(double($value)) < 1e300}]
}

proc ::ebtaper::le::positive {value} {
    return [expr {[finite $value] && $value > 0}]
}

proc ::ebtaper::le::stage_delay {g h p} {
    return [expr {$g * $h + $p}]
}

proc ::ebtaper::le::path_effort {gs branch load} {
    set product 1.0
    foreach g $gs {set product [expr {$product * $g}]}
    return [expr {$product * $branch * $load}]
}

proc ::ebtaper::le::stage_effort {effort stages} {
    return [expr {pow($effort, 1.0 / $stages)}]
}

# D(N) = N F^(1/N) + P
proc ::ebtaper::le::path_delay {effort stages parasitic} {
    return [expr {$stages * [stage_effort $effort $stages] + $parasitic}]
}

# Input capacitance of each stage, worked back from cout at stage effort f.
# The branching effort is taken at the output of the first stage.
proc ::ebtaper::le::sizes {gs cout f {branch 1.0}} {
    set result {}
    set load $cout
    for {set i [expr {[llength $gs] - 1}]} {$i >= 0} {incr i -1} {
        set b [expr {$i == 0 ? $branch : 1.0}]
        set load [expr {[lindex $gs $i] * $b * $load / $f}]
        set result [linsert $result 0 $load]
    }
    return $result
}

# Delay of a path whose stages have the given input capacitances
proc ::ebtaper::le::delay_of_sizes {gs ps sizes cout {branch 1.0}} {
    set total 0.0
    set count [llength $gs]
    for {set i 0} {$i < $count} {incr i} {
        set out [expr {$i + 1 < $count ? [lindex $sizes $i+1] : $cout}]
        if {$i == 0} {set out [expr {$out * $branch}]}
        set h [expr {$out / [lindex $sizes $i]}]
        set total [expr {$total + [stage_delay [lindex $gs $i] $h [lindex $ps $i]]}]
    }
    return $total
}

# g and p of each stage: the named gates, then inverters up to stages
proc ::ebtaper::le::stage_data {gates data stages} {
    set gs {}
    set ps {}
    foreach name $gates {
        lassign [split $name :] gate input
        if {$input eq ""} {set input A}
        if {![dict exists $data $gate]} {
            error "unknown gate $gate"
        }
        if {![dict exists $data $gate $input]} {
            error "gate $gate has no input $input"
        }
        lappend gs [dict get $data $gate $input g]
        lappend ps [dict get $data $gate $input p]
    }
    if {$stages < [llength $gates]} {
        error "$stages stages is fewer than the [llength $gates] gates"
    }
    for {set i [llength $gates]} {$i < $stages} {incr i} {
        if {![dict exists $data inv A]} {
            error "no inverter data for the added stages"
        }
        lappend gs [dict get $data inv A g]
        lappend ps [dict get $data inv A p]
    }
    return [list $gs $ps]
}

proc ::ebtaper::le::sum {values} {
    set total 0.0
    foreach value $values {set total [expr {$total + $value}]}
    return $total
}

# Least D(N) over N from the number of gates up, as {N D}; with same_sense,
# only N that add an even number of inverters.  D(N) is convex in N, so the
# search ends at the first N that is no faster.
proc ::ebtaper::le::best_stages {gates data branch load {same_sense 0}} {
    set first [llength $gates]
    set step [expr {$same_sense ? 2 : 1}]
    lassign [stage_data $gates $data $first] gs ps
    set effort [path_effort $gs $branch $load]
    set pinv [dict get $data inv A p]
    set best [list $first [path_delay $effort $first [sum $ps]]]
    for {set n [expr {$first + $step}]} {$n <= $first + 1000} {incr n $step} {
        set parasitic [expr {[sum $ps] + ($n - $first) * $pinv}]
        set delay [path_delay $effort $n $parasitic]
        if {$delay >= [lindex $best 1]} break
        set best [list $n $delay]
    }
    return $best
}

# Elmore delay of a driver (resistance rdrv, own drain cpar) into a line of
# segments {r c} each, with the load at its end; returns the R*C sum
proc ::ebtaper::le::elmore {rdrv cpar segments cload} {
    set total [expr {$rdrv * $cpar}]
    set r $rdrv
    foreach segment $segments {
        lassign $segment rseg cseg
        set r [expr {$r + $rseg}]
        set total [expr {$total + $r * $cseg}]
    }
    return [expr {$total + $r * $cload}]
}

# Time to half swing of an RC sum
proc ::ebtaper::le::half_swing_delay {rc} {
    variable half_swing
    return [expr {$half_swing * $rc}]
}

# A data file as a dict of corners, comments left out
proc ::ebtaper::le::read_file {file} {
    if {![file readable $file]} {
        error "data file $file is missing or unreadable"
    }
    set fd [open $file]
    set text [read $fd]
    close $fd
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "data file $file is not a dict of corners"
    }
    return $body
}

# Corner names of a data file, in its order
proc ::ebtaper::le::corners {file} {
    return [dict keys [read_file $file]]
}

# The corner's block of our cells in a data file
proc ::ebtaper::le::corner_block {file corner} {
    set body [read_file $file]
    if {![dict exists $body $corner]} {
        error "data file $file has no corner $corner"
    }
    if {[catch {dict get $body $corner ebtaper} block] || [catch {dict size $block}]} {
        error "corner $corner of $file has no block for our cells"
    }
    return $block
}

# A positive figure of the corner's block
proc ::ebtaper::le::read_figure {file corner key} {
    set block [corner_block $file $corner]
    if {![dict exists $block $key] || ![positive [dict get $block $key]]} {
        error "corner $corner of $file has no valid $key"
    }
    return [dict get $block $key]
}

# tau in ps of the corner of a data file
proc ::ebtaper::le::read_tau {file corner} {
    return [read_figure $file $corner tau]
}

# Measured gate data of our cells at one corner, from the fan-out study's
# file: corner -> ebtaper -> gates -> gate -> input -> {g G p P ?cin C?}
proc ::ebtaper::le::read_data {file corner} {
    set body [dict create $corner [dict create ebtaper [corner_block $file $corner]]]
    if {[catch {dict get $body $corner ebtaper gates} data] || [catch {dict size $data}]} {
        error "corner $corner of $file has no dict of gates for our cells"
    }
    dict for {gate inputs} $data {
        if {[catch {dict size $inputs}]} {
            error "gate $gate at $corner in $file is not a dict of inputs"
        }
        dict for {input figures} $inputs {
            foreach key {g p} {
                if {[catch {dict get $figures $key} value]
                        || ![finite $value]
                        || $value < 0 || ($key eq "g" && $value == 0)} {
                    error "gate $gate input $input at $corner in $file has no valid $key"
                }
            }
            if {[dict exists $figures cin] && ![positive [dict get $figures cin]]} {
                error "gate $gate input $input at $corner in $file has no valid cin"
            }
        }
    }
    return $data
}

# The taper drives of the corner: drive -> {cin CIN g G p P ...}, cin
# against the X1 inverter's
proc ::ebtaper::le::read_drives {file corner} {
    set block [corner_block $file $corner]
    if {[catch {dict get $block drives} drives] || [catch {dict size $drives}]} {
        error "corner $corner of $file has no dict of drives"
    }
    dict for {drive figures} $drives {
        foreach key {cin g p} {
            if {[catch {dict get $figures $key} value] || ![positive $value]} {
                error "drive $drive at $corner in $file has no valid $key"
            }
        }
    }
    return $drives
}

# Input capacitance of the X1 inverter in fF at the corner
proc ::ebtaper::le::read_cin_ff {file corner} {
    return [read_figure $file $corner cin_ff]
}
