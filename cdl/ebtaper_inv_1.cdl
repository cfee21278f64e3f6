* ebtaper_inv_1, written by tools/cdl.tcl from cells/ebtaper_inv_1/ebtaper_inv_1.sch with xschem; do not edit
.subckt ebtaper_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
.ends
