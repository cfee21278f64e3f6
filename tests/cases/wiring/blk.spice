* Wiring test case: a block of two inverters extracted with resistance
.subckt blk A Y VDD VSS
X0 mid__2 A__1 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
X1 Y mid__1 VSS VSS sg13_hv_nmos w=0.7u l=0.45u
Cw0 A__1 VSS 1e-15
Cw1 mid__1 VSS 2e-15
Cw2 mid__2 Y 0.5e-15
Cw3 mid__1 mid__2 0.25e-15
Cw4 Y VDD 3e-15
Rw0 mid__1 mid__2 10
.ends
