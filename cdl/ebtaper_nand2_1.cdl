* ebtaper_nand2_1, written by tools/cdl.tcl from cells/ebtaper_nand2_1/ebtaper_nand2_1.sch with xschem; do not edit
.subckt ebtaper_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN0 Y A mid VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 mid B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
.ends
