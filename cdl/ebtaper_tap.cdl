* ebtaper_tap, written by tools/cdl.tcl from cells/ebtaper_tap/ebtaper_tap.sch with xschem; do not edit
.subckt ebtaper_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends
