* Wiring test case: the block's netlist
.subckt blk A Y VDD VSS
x1 A mid VDD VSS inv
x2 mid Y VDD VSS inv
.ends
.subckt inv A Y VDD VSS
M0 Y A VSS VSS sg13_hv_nmos w=0.7u l=0.45u
.ends
