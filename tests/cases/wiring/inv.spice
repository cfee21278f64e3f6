* Wiring test case: the inverter as extracted alone
.subckt inv A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.7u l=0.45u
C0 A VSS 0.4e-15
C1 Y VDD 0.1e-15
.ends
