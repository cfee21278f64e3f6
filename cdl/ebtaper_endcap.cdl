* ebtaper_endcap, written by tools/cdl.tcl from cells/ebtaper_endcap/ebtaper_endcap.sch with xschem; do not edit
.subckt ebtaper_endcap VDD VSS
*.PININFO VDD:B VSS:B
.ends
