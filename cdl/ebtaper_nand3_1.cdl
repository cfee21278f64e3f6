* ebtaper_nand3_1, written by tools/cdl.tcl from cells/ebtaper_nand3_1/ebtaper_nand3_1.sch with xschem; do not edit
.subckt ebtaper_nand3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=2.50u l=0.40u ng=1 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=2.50u l=0.40u ng=1 m=1
MP2 Y C VDD VDD sg13_hv_pmos w=2.50u l=0.40u ng=1 m=1
MN0 Y A upper VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MN1 upper B lower VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
MN2 lower C VSS VSS sg13_hv_nmos w=1.50u l=0.45u ng=1 m=1
.ends
