* ebtaper_tielo, written by tools/cdl.tcl from cells/ebtaper_tielo/ebtaper_tielo.sch with xschem; do not edit
.subckt ebtaper_tielo Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP0 high Y VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN0 Y high VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
.ends
