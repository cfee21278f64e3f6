* ebtaper_fill_1, written by tools/cdl.tcl from cells/ebtaper_fill_1/ebtaper_fill_1.sch with xschem; do not edit
.subckt ebtaper_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends
