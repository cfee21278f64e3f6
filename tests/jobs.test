package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path char jobs.tcl]

# Folders for the stand-in simulator, one per job, each deck one line
proc job_dirs {name jobs} {
    set work [ebtest::workdir jobs-$name]
    set dirs {}
    foreach {job line} $jobs {
        set dir [file join $work $job]
        file mkdir $dir
        set fd [open [file join $dir char.sp] w]
        puts $fd [string map [list @ $work] $line]
        close $fd
        lappend dirs $dir
    }
    return $dirs
}

proc run_jobs {dirs cores} {
    set saved $::jobs::program
    set ::jobs::program [list sh [ebtest::path tests cases jobs_sim.sh]]
    set status [catch {::jobs::run $dirs char.sp char.log $cores} message]
    set ::jobs::program $saved
    return [list $status $message]
}

proc log_of {dir} {string trim [ebtest::slurp [file join $dir char.log]]}

# On two cores the first job waits for a file that only the last of three
# short jobs makes: it is released only if each short job starts as soon as
# the one before it has ended, while the first is still running.
test jobs-any-ended "a new job starts when any job ends, not only the oldest" -body {
    set dirs [job_dirs any {long "wait @/made_release" a "touch @/made_a" b "touch @/made_b" c "touch @/made_release"}]
    list [run_jobs $dirs 2] [lmap dir $dirs {log_of $dir}]
} -result {{0 {}} {released done done done}}

test jobs-long-last "the same with the long job queued last on two cores" -body {
    set dirs [job_dirs last {a "touch @/made_a" long "wait @/made_release" b "touch @/made_b" c "touch @/made_release"}]
    list [run_jobs $dirs 2] [lmap dir $dirs {log_of $dir}]
} -result {{0 {}} {done released done done}}

test jobs-failed "a job that fails is named, and the others still run" -body {
    set dirs [job_dirs failed {a "touch @/made_a" bad "fail" c "touch @/made_c"}]
    lassign [run_jobs $dirs 2] status message
    list $status $message [log_of [lindex $dirs 2]]
} -result {1 {ngspice failed in jobs-failed/bad: child process exited abnormally} done}

test jobs-one-core "one core runs the jobs one at a time, in order" -body {
    set dirs [job_dirs one {a "touch @/made_a" b "wait @/made_a" c "touch @/made_c"}]
    list [run_jobs $dirs 1] [lmap dir $dirs {log_of $dir}]
} -result {{0 {}} {done released done}}

test jobs-converged "a log whose operating point fell back to a transient, or failed, fails" -body {
    list [catch {::jobs::converged "leak 1 1e-12" who}] \
        [catch {::jobs::converged "Note: Transient op started\nleak 1 1e-12" who} message] $message \
        [catch {::jobs::converged "DC solution failed -" who}]
} -result {0 1 {who: an operating point did not converge ('Note: Transient op started')} 1}

# a command bench's environment, saved and put back around each case
test jobs-bench-env "every variable of a command bench set passes; one missing or empty fails" -body {
    set names {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set saved [array get ::env SIGNOFF_*]
    foreach name $names {set ::env($name) x}
    set result [list [catch {::jobs::bench_env bench}]]
    unset ::env(SIGNOFF_NETLIST)
    lappend result [catch {::jobs::bench_env bench} message] $message
    set ::env(SIGNOFF_NETLIST) x
    set ::env(SIGNOFF_VDD) ""
    lappend result [catch {::jobs::bench_env taper} message] $message
    foreach name $names {unset -nocomplain ::env($name)}
    array set ::env $saved
    set result
} -result {0 1 {bench: SIGNOFF_NETLIST is not set} 1 {taper: SIGNOFF_VDD is not set}}

cleanupTests
