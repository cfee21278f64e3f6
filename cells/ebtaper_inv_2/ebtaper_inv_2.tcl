# ebtaper_inv_2: Y = !A, two fingers of the ebtaper_inv_1 strips
source [file join [file dirname [file normalize [info script]]] .. hv_draw.tcl]

set fingers 2
set wn 0.70
set wp 1.66

hv::folded_inverter ebtaper_inv_2 6 $fingers $wn $wp
