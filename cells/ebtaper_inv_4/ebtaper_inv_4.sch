v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebtaper_inv_4: Y = !A} -160 -220 0 0 0.4 0.4 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=A}
C {opin.sym} 160 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -160 -140 0 1 {name=p3 lab=VDD}
C {iopin.sym} -160 140 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=P0 l=0.40u w=6.64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=N0 l=0.45u w=2.80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=Y}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
