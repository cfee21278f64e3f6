* Wiring test case: a capacitor whose value is no number
.subckt blk A Y VDD VSS
Cw0 A VSS 1e-15
Cw1 Y VSS 1e-1x
.ends
