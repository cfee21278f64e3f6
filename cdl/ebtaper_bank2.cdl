* ebtaper_bank2, written by tools/cdl.tcl from build/sch/ebtaper_bank2.sch with xschem; do not edit
.subckt ebtaper_bank2 D[0] D[1] OE[0] OE[1] GATE[0] GATE[1] RESET_B[0] RESET_B[1] PGATE[0] PGATE[1] NGATE[0] NGATE[1] VDD VSS
*.PININFO D[0]:I D[1]:I OE[0]:I OE[1]:I GATE[0]:I GATE[1]:I RESET_B[0]:I RESET_B[1]:I PGATE[0]:O PGATE[1]:O NGATE[0]:O NGATE[1]:O
*+ VDD:B VSS:B
xslice0 D[0] OE[0] GATE[0] RESET_B[0] PGATE[0] NGATE[0] VDD VSS ebtaper_slice
xslice1 D[1] OE[1] GATE[1] RESET_B[1] PGATE[1] NGATE[1] VDD VSS ebtaper_slice
.ends
* expanding   symbol:  slice/ebtaper_slice.sym # of pins=8
.subckt ebtaper_slice D OE GATE RESET_B PGATE NGATE VDD VSS
*.PININFO D:I OE:I GATE:I RESET_B:I PGATE:O NGATE:O VDD:B VSS:B
xlatch OE GATE RESET_B EN VDD VSS ebtaper_dlhrq_1
xen_n EN EN_N VDD VSS ebtaper_inv_1
xp1 D EN p1 VDD VSS ebtaper_nand2_1
xp2 p1 p2 VDD VSS ebtaper_inv_4
xp3_1 p2 PGATE VDD VSS ebtaper_inv_8
xp3_2 p2 PGATE VDD VSS ebtaper_inv_8
xn1 EN_N D n1 VDD VSS ebtaper_nor2_1
xn2 n1 n2 VDD VSS ebtaper_inv_4
xn3 n2 NGATE VDD VSS ebtaper_inv_8
.ends
* expanding   symbol:  ebtaper_dlhrq_1/ebtaper_dlhrq_1.sym # of pins=6
.subckt ebtaper_dlhrq_1 D GATE RESET_B Q VDD VSS
*.PININFO D:I GATE:I RESET_B:I Q:O VDD:B VSS:B
MP0 gate_n GATE VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN0 gate_n GATE VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
MP1 gate_p gate_n VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN1 gate_p gate_n VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
MP2 store RESET_B VDD VDD sg13_hv_pmos w=1.00u l=0.40u ng=1 m=1
MP3 in_p D VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MP4 store gate_n in_p VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN2 store gate_p in_n VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN3 in_n D foot VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP5 keep_p keep VDD VDD sg13_hv_pmos w=0.70u l=0.40u ng=1 m=1
MP6 store gate_p keep_p VDD sg13_hv_pmos w=0.70u l=0.40u ng=1 m=1
MN4 store gate_n keep_n VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN5 keep_n keep foot VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MN6 foot RESET_B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MP7 keep store VDD VDD sg13_hv_pmos w=0.70u l=0.40u ng=1 m=1
MN7 keep store VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MP8 Q store VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN8 Q store VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
.ends
* expanding   symbol:  ebtaper_inv_1/ebtaper_inv_1.sym # of pins=4
.subckt ebtaper_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
.ends
* expanding   symbol:  ebtaper_nand2_1/ebtaper_nand2_1.sym # of pins=5
.subckt ebtaper_nand2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MP1 Y B VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN0 Y A mid VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN1 mid B VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
.ends
* expanding   symbol:  ebtaper_inv_4/ebtaper_inv_4.sym # of pins=4
.subckt ebtaper_inv_4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=6.64u l=0.40u ng=4 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=2.80u l=0.45u ng=4 m=1
.ends
* expanding   symbol:  ebtaper_inv_8/ebtaper_inv_8.sym # of pins=4
.subckt ebtaper_inv_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_hv_pmos w=13.28u l=0.40u ng=8 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=5.60u l=0.45u ng=8 m=1
.ends
* expanding   symbol:  ebtaper_nor2_1/ebtaper_nor2_1.sym # of pins=5
.subckt ebtaper_nor2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 mid A VDD VDD sg13_hv_pmos w=2.70u l=0.40u ng=1 m=1
MP1 Y B mid VDD sg13_hv_pmos w=2.70u l=0.40u ng=1 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=0.66u l=0.45u ng=1 m=1
MN1 Y B VSS VSS sg13_hv_nmos w=0.66u l=0.45u ng=1 m=1
.ends
