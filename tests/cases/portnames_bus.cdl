* Port-name test case: a bused port, which the check does not cover
.subckt portnames_bus D[0] D[1] VDD VSS
.ends
