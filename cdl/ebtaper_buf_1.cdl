* ebtaper_buf_1, written by tools/cdl.tcl from cells/ebtaper_buf_1/ebtaper_buf_1.sch with xschem; do not edit
.subckt ebtaper_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP0 mid A VDD VDD sg13_hv_pmos w=1.20u l=0.40u ng=1 m=1
MN0 mid A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MP1 X mid VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN1 X mid VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
.ends
