* ebtaper_a21oi_1, written by tools/cdl.tcl from cells/ebtaper_a21oi_1/ebtaper_a21oi_1.sch with xschem; do not edit
.subckt ebtaper_a21oi_1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 mid_p A1 VDD VDD sg13_hv_pmos w=4.60u l=0.40u ng=2 m=1
MP1 mid_p A2 VDD VDD sg13_hv_pmos w=4.60u l=0.40u ng=2 m=1
MP2 Y B1 mid_p VDD sg13_hv_pmos w=4.60u l=0.40u ng=2 m=1
MN0 Y A1 mid0 VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
MN1 mid0 A2 VSS VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
MN2 Y A1 mid1 VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
MN3 mid1 A2 VSS VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
MN4 Y B1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=2 m=1
.ends
