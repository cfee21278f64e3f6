* ebtaper_dlhrq_1, written by tools/cdl.tcl from cells/ebtaper_dlhrq_1/ebtaper_dlhrq_1.sch with xschem; do not edit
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
