# Build test case: a layout script that stops with an error before it finishes
# (its gate column is too close to the cell edge for the end contact)
source [file join [file dirname [file normalize [info script]]] .. .. .. .. cells hv_draw.tcl]

hv::begin ebtaper_broken 4
hv::strip n [hv::nmos_bottom] 1.0 [list [hv::v thickox inset]] {c VSS g 0 c Y}
hv::finish
