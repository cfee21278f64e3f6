* ebtaper_fill_2, written by tools/cdl.tcl from cells/ebtaper_fill_2/ebtaper_fill_2.sch with xschem; do not edit
.subckt ebtaper_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ends
