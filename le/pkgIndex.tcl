package ifneeded ebtaper::le 1.0 [list source [file join $dir logical_effort.tcl]]
