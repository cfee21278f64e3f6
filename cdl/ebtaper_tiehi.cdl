* ebtaper_tiehi, written by tools/cdl.tcl from cells/ebtaper_tiehi/ebtaper_tiehi.sch with xschem; do not edit
.subckt ebtaper_tiehi Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP0 Y low VDD VDD sg13_hv_pmos w=1.66u l=0.40u ng=1 m=1
MN0 low Y VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
.ends
