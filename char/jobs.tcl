# Parallel ngspice runs, one folder and one thread each

namespace eval ::jobs {
    # the simulator that every job runs, and the jobs that have ended and
    # are not yet closed
    variable program ngspice
    variable ended {}

    # Magic joins the pieces of a well, to which the kit's deck gives no
    # resistance, by resistors of a few milliohms; a resistor of an
    # extracted netlist under this value (ohms) is such a join
    variable join_ohms 0.01
}

proc ::jobs::read_file {file} {
    if {![file readable $file]} {error "$file is missing or unreadable"}
    set fd [open $file]
    set text [read $fd]
    close $fd
    return $text
}

# A number that is neither NaN nor infinite
proc ::jobs::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]
                  && abs(double($value)) < 1e300}]
}

# The named measures of an ngspice log, each a finite number; ngspice
# prints .meas names in lower case.  who names the caller in an error.
proc ::jobs::measures {text names who} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s+=\s*(\S*)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $values [string tolower $name]]} {
            error "$who: no measure $name"
        }
        set value [dict get $values [string tolower $name]]
        if {![finite $value]} {
            error "$who: measure $name is '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# Errors if an operating point of a log did not converge, in which case
# ngspice falls back to a transient and prints its result all the same.
# who names the caller in an error.
proc ::jobs::converged {text who} {
    if {[regexp -line {^.*(Transient op started|DC solution failed).*$} $text line]} {
        error "$who: an operating point did not converge ('[string trim $line]')"
    }
}

# Port names of a subcircuit in a netlist text, parameters left out, or ""
proc ::jobs::ports {text cell} {
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return [lsearch -all -inline -not [regexp -all -inline {\S+} $ports] *=*]
        }
    }
    return ""
}

# Errors unless each of signoff's variables of a command bench is set and
# not empty; who names the caller in an error
proc ::jobs::bench_env {who} {
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$who: $name is not set"
        }
    }
}

# Cores to use; nproc follows OMP_NUM_THREADS, which each ngspice gets as 1
proc ::jobs::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]} {
        return 1
    }
    return $count
}

# Run ngspice -b on DECK in each folder, at most cores at a time; each
# writes LOG there.  A new job starts as soon as any running one ends.
# Fails naming every folder whose run failed.
proc ::jobs::run {dirs deck log {cores ""}} {
    variable program
    variable ended
    if {$cores eq ""} {set cores [cores]}
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

    set queue $dirs
    set running {}
    set failed {}
    set ended {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $cores} {
            set dir [lindex $queue 0]
            set queue [lrange $queue 1 end]
            file copy -force $init $dir
            set pipe [open |[list sh -c "cd '$dir' && exec $program -b -o '$log' '$deck'" 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::jobs::drain $pipe]
            dict set running $pipe $dir
        }
        while {[llength $ended] == 0} {vwait ::jobs::ended}
        foreach pipe $ended {
            set dir [dict get $running $pipe]
            dict unset running $pipe
            fconfigure $pipe -blocking 1
            if {[catch {close $pipe} message]} {
                lappend failed "[file tail [file dirname $dir]]/[file tail $dir]: $message"
            }
        }
        set ended {}
    }
    if {[llength $failed]} {
        error "ngspice failed in [join $failed {; }]"
    }
}

# Reads what a job prints; at its end the job joins the ended list
proc ::jobs::drain {pipe} {
    variable ended
    read $pipe
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        lappend ended $pipe
    }
}

# One deck of a bench per corner in OUTDIR/CORNER, run side by side: deck and
# parse are command prefixes called with the corner and with the log's
# text; returns a dict corner -> parsed figures.  who names the bench in
# errors.
proc ::jobs::per_corner {outdir corners name deck parse who} {
    set dirs {}
    foreach corner $corners {
        set dir [file join $outdir $corner]
        file mkdir $dir
        set fd [open [file join $dir $name.sp] w]
        puts $fd [{*}$deck $corner]
        close $fd
        lappend dirs $dir
    }
    if {[catch {run $dirs $name.sp $name.log} message]} {
        error "$who: $message"
    }
    set report {}
    foreach corner $corners {
        dict set report $corner [{*}$parse [read_file [file join $outdir $corner $name.log]]]
    }
    return $report
}
