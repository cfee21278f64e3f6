* Port-name test case: a latch enable named LE, which ngspice reads as an operator
.subckt portnames_le D LE Q VDD VSS
.ends
