* ebtaper_inv_4, written by tools/cdl.tcl from cells/ebtaper_inv_4/ebtaper_inv_4.sch with xschem; do not edit
.subckt ebtaper_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=6.64u l=0.40u ng=4 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=2.80u l=0.45u ng=4 m=1
.ends
