# Helpers shared by the test files

namespace eval ::ebtest {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::ebtest::path {args} {
    variable root
    return [file join $root {*}$args]
}

# A fresh run folder of a test file under build/tests
proc ::ebtest::workdir {name} {
    set dir [path build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc ::ebtest::slurp {file} {
    set fd [open $file]
    set text [read $fd]
    close $fd
    return $text
}

# Writes a text as it is; returns the file
proc ::ebtest::write {file text} {
    set fd [open $file w]
    puts -nonewline $fd $text
    close $fd
    return $file
}

# Run a command from the project root; returns {status output}
proc ::ebtest::run {args} {
    variable root
    set status [catch {exec {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# A printed number moved by step units of its last digit, printed alike;
# a negative one moves away from zero for a positive step
proc ::ebtest::bump {printed step} {
    if {![regexp {^(-?)(\d+)(?:\.(\d*))?([eE][-+]?\d+)?$} $printed -> sign whole fraction exponent]} {
        error "'$printed' is not a printed number"
    }
    set width [string length $fraction]
    scan $whole$fraction %lld digits
    set text [format %0*lld [string length $whole$fraction] [expr {$digits + $step}]]
    if {$width > 0} {
        set point [expr {[string length $text] - $width}]
        set text [string range $text 0 $point-1].[string range $text $point end]
    }
    return $sign$text$exponent
}
