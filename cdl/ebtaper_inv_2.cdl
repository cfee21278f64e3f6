* ebtaper_inv_2, written by tools/cdl.tcl from cells/ebtaper_inv_2/ebtaper_inv_2.sch with xschem; do not edit
.subckt ebtaper_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=3.32u l=0.40u ng=2 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=1.40u l=0.45u ng=2 m=1
.ends
