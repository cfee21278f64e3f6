* Wiring test case: a capacitor with one node
.subckt blk A Y VDD VSS
Cw0 A 1e-15
.ends
