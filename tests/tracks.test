package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [ebtest::path template hv_template.tcl]
source [ebtest::path tools tracks.tcl]

set template [::ebtaper::template::load]
set layers [dict keys [dict get $template tracks]]
set tech [file join $::env(PDK_ROOT) [dict get $template kit] libs.ref sg13g2_stdcell lef sg13g2_tech.lef]

proc case {name} {ebtest::path tests cases $name}

# The template copied with one track value changed
proc retracked {layer key value} {
    set copy $::template
    dict set copy tracks $layer $key $value
    return $copy
}

# pitch and direction of every layer against the technology LEF
test tracks-kit "the template's tracks match the installed kit's technology LEF" -body {
    ::tracks::compare $template $tech
} -result $layers

test tracks-fixture "the template's tracks match the technology LEF excerpt" -body {
    ::tracks::compare $template [ebtest::path tests fixtures sg13g2_tech_excerpt.lef]
} -result $layers

test tracks-wider "a Metal2 pitch one grid step wider fails" -body {
    ::tracks::compare $template [case tracks_tech_metal2_up.lef]
} -returnCodes error -match glob -result "tracks: metal2 pitch is 0.485 in *, * in the template"

test tracks-narrower "a Metal5 pitch one grid step narrower fails" -body {
    ::tracks::compare $template [case tracks_tech_metal5_down.lef]
} -returnCodes error -match glob -result "tracks: metal5 pitch is 0.415 in *, * in the template"

test tracks-turned "a layer turned the other way fails" -body {
    ::tracks::compare $template [case tracks_tech_turned.lef]
} -returnCodes error -match glob -result "tracks: metal3 runs vertical in *, horizontal in the template"

test tracks-no-layer "a technology LEF without Metal3 fails" -body {
    ::tracks::compare $template [case tracks_tech_no_metal3.lef]
} -returnCodes error -match glob -result "tracks: no routing layer metal3 in *"

test tracks-garbled-pitch "a garbled PITCH fails" -body {
    ::tracks::compare $template [case tracks_tech_garbled_pitch.lef]
} -returnCodes error -match glob -result "tracks: garbled PITCH of Metal2 in *: PITCH*0.48 0.42 0.42 ;"

test tracks-tech-missing "a missing technology LEF fails" -body {
    ::tracks::compare $template [case no_such_tech.lef]
} -returnCodes error -match glob -result "tracks: LEF * is missing or unreadable"

# an access point on every signal pin of every committed row cell, but for
# the pins of the miss rows of signoff/pending, which must still miss
set listed [lmap {- pin} [regexp -all -inline -line {^miss:track_access_(\S+)\s} \
    [ebtest::slurp [ebtest::path signoff pending]]] {set pin}]
set row_files {}
foreach file [lsort [glob -directory [ebtest::path lef] ebtaper_*.lef]] {
    set cells [::tracks::row_cells $file]
    if {[llength $cells] == 0} continue
    lappend row_files $file
    test tracks-access-[file rootname [file tail $file]] "every signal pin of [file tail $file] holds a track crossing or is a listed miss" -body {
        dict keys [::tracks::access $template $file $listed]
    } -result $cells
}

test tracks-row-cells "the committed LEFs hold row cells" -body {
    expr {[llength $row_files] > 0}
} -result 1

test tracks-one-crossing "a pin with exactly one crossing, on its edge, passes" -body {
    ::tracks::access $template [case tracks_cell_one.lef]
} -result {tracks_one A}

test tracks-miss "pins that miss every crossing by one grid step fail" -body {
    ::tracks::access $template [case tracks_cell_miss.lef]
} -returnCodes error -match glob \
    -result "tracks: no metal1 and metal2 tracks cross on tracks_miss/A, tracks_miss/B, tracks_miss/Y in *"

test tracks-listed "a listed pin that misses passes, a listed pin that holds a crossing fails" -body {
    list [::tracks::access $template [case tracks_cell_miss.lef] {tracks_miss/A tracks_miss/B tracks_miss/Y}] \
        [catch {::tracks::access $template [case tracks_cell_miss.lef] {tracks_miss/A tracks_miss/B}} message] $message \
        [catch {::tracks::access $template [case tracks_cell_one.lef] {tracks_one/A}} message] $message
} -match glob -result {{tracks_miss {A B C Y}} 1 {tracks: no metal1 and metal2 tracks cross on tracks_miss/Y in *} 1 {tracks: tracks_one/A is listed as a miss but holds a crossing in *}}

test tracks-no-pins "a row cell without signal pins fails" -body {
    ::tracks::access $template [case tracks_cell_no_pins.lef]
} -returnCodes error -match glob -result "tracks: row cell tracks_no_pins in * has no signal pin"

test tracks-garbled-rect "a garbled RECT fails" -body {
    ::tracks::access $template [case tracks_cell_garbled_rect.lef]
} -returnCodes error -match glob -result "tracks: garbled RECT of tracks_garbled in *: RECT 0.720 3.000 0.980 ;"

test tracks-no-row-cell "a LEF without a row cell fails" -body {
    ::tracks::access $template [ebtest::path lef ebtaper_hvsite.lef]
} -returnCodes error -match glob -result "tracks: no row cell in *"

test tracks-cell-missing "a missing cell LEF fails" -body {
    ::tracks::access $template [case no_such_cell.lef]
} -returnCodes error -match glob -result "tracks: LEF * is missing or unreadable"

# pitches that do not divide the site leave each column its own tracks
test tracks-site-width "a Metal2 pitch one grid step wider than the site fails" -body {
    ::tracks::access [retracked metal2 pitch 0.485] [case tracks_cell_one.lef]
} -returnCodes error -match glob -result "tracks: the site's width * is no whole number of metal2 pitches (0.485)"

test tracks-site-height "a Metal1 pitch one grid step wider, no divisor of the row height, fails" -body {
    ::tracks::access [retracked metal1 pitch 0.425] [case tracks_cell_one.lef]
} -returnCodes error -match glob -result "tracks: the site's height * is no whole number of metal1 pitches (0.425)"

test tracks-flipped "a pin that holds a crossing only in unflipped rows fails" -body {
    ::tracks::access [retracked metal1 offset 0.1] [case tracks_cell_short.lef]
} -returnCodes error -match glob -result "tracks: no metal1 and metal2 tracks cross on tracks_short/A (flipped) in *"

cleanupTests
