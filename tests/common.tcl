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

# Run a command from the project root; returns {status output}
proc ::ebtest::run {args} {
    variable root
    set status [catch {exec {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}
