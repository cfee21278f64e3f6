* ebtaper_inv_8, written by tools/cdl.tcl from cells/ebtaper_inv_8/ebtaper_inv_8.sch with xschem; do not edit
.subckt ebtaper_inv_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=13.28u l=0.40u ng=8 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=5.60u l=0.45u ng=8 m=1
.ends
