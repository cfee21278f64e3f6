# ebtaper_fill_2: two sites of rails, NWell and oxide
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

hv::begin ebtaper_fill_2 2
hv::rail_ports
hv::finish "CORE SPACER"
