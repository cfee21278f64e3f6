package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path template hv_template.tcl]

proc pitch {lef} {
    return [::ebtaper::template::pad_pitch [ebtest::path tests $lef] sg13g2_IOPad*]
}

test template-fixture "pad pitch from the kit's io LEF excerpt" -body {
    pitch fixtures/sg13g2_io_excerpt.lef
} -result 80.0

test template-kit "the loader reads the installed kit" -body {
    dict get [::ebtaper::template::load] slice width
} -result 80.0

test template-grid-step "one grid step of width is a width" -body {
    pitch cases/io_one_grid_width.lef
} -result 0.005

test template-missing "a missing LEF fails" -body {
    pitch cases/no_such_file.lef
} -returnCodes error -match glob -result "template: io LEF * is missing or unreadable"

test template-no-pad "a LEF with no IOPad macro fails" -body {
    pitch cases/io_no_pad.lef
} -returnCodes error -match glob -result "template: no macro sg13g2_IOPad\\* in *"

test template-garbled "a garbled SIZE fails" -body {
    pitch cases/io_garbled_size.lef
} -returnCodes error -match glob -result "template: garbled SIZE of sg13g2_IOPadIn *"

test template-zero "a zero width fails" -body {
    pitch cases/io_zero_width.lef
} -returnCodes error -match glob -result "template: garbled SIZE of sg13g2_IOPadIn *"

test template-no-size "a pad macro without SIZE fails" -body {
    pitch cases/io_pad_without_size.lef
} -returnCodes error -match glob -result "template: sg13g2_IOPadIn in * has no SIZE"

test template-unequal-first "pads of unequal width fail, narrower first" -body {
    pitch cases/io_unequal_first.lef
} -returnCodes error -match glob -result "template: sg13g2_IOPad* is * wide, other sg13g2_IOPad\\* macros *"

test template-unequal-last "pads of unequal width fail, narrower last" -body {
    pitch cases/io_unequal_last.lef
} -returnCodes error -match glob -result "template: sg13g2_IOPad* is * wide, other sg13g2_IOPad\\* macros *"

test template-nokit "a kit that is not installed fails" -body {
    ::ebtaper::template::load -kit nokit
} -returnCodes error -match glob -result "template: no kit nokit under *"

cleanupTests
