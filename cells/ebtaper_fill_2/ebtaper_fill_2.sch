v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebtaper_fill_2: rails only, no devices} -160 -220 0 0 0.4 0.4 {}
C {iopin.sym} -160 -140 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 140 0 1 {name=p2 lab=VSS}
