* Port-name test case: bused ports, which the check prints in the quoted form
.subckt portnames_bus D[0] D[1] VDD VSS
.ends
