package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc tally {log status} {
    ebtest::run bash [ebtest::path .ci tally] [ebtest::path tests cases $log] $status
}

test ci-tally-both "the counts before and after the sign-off add up, with one for the verdict" -body {
    tally ci_both.out 0
} -result {0 {505 passed, 0 failed}}

test ci-tally-failed "a failure before or after the sign-off fails, whichever count passes" -body {
    list [tally ci_before_failed.out 2] [tally ci_after_failed.out 2]
} -result {{1 {504 passed, 1 failed}} {1 {504 passed, 1 failed}}}

test ci-tally-no-count "a log without a count, or no log, fails" -body {
    list [tally ci_no_count.out 0] [tally ci_absent.out 0]
} -result {{1 {no test count in the output
1 passed, 1 failed}} {1 {no test count in the output
sign-off did not end in SIGNOFF PASS or SIGNOFF OPEN
0 passed, 2 failed}}}

test ci-tally-status "a failed make fails even when every count passes" -body {
    tally ci_both.out 2
} -result {1 {505 passed, 1 failed}}

cleanupTests
