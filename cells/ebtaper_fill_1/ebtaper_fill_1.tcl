# ebtaper_fill_1: one site of rails, NWell and oxide
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

hv::begin ebtaper_fill_1 1
hv::rail_ports
hv::finish "CORE SPACER"
