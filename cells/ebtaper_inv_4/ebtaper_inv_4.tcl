# ebtaper_inv_4: Y = !A, four fingers of the ebtaper_inv_1 strips
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set fingers 4
set wn 0.70
set wp 1.66

hv::folded_inverter ebtaper_inv_4 9 $fingers $wn $wp
