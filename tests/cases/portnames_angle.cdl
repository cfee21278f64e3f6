* Port-name test case: a bit in angle brackets, which the control language reads as a redirection
.subckt portnames_angle D<1> VDD VSS
.ends
