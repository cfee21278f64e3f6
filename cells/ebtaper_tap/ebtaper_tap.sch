v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebtaper_tap: NWell tie on VDD, substrate tie on VSS} -160 -220 0 0 0.4 0.4 {}
C {iopin.sym} -160 -140 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 140 0 1 {name=p2 lab=VSS}
