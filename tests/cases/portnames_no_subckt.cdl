* Port-name test case: a netlist with no .subckt line
MN0 Y A VSS VSS sg13_hv_nmos w=0.70u l=0.45u ng=1 m=1
