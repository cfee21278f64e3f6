v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebtaper_buf_1: X = A} -160 -220 0 0 0.4 0.4 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=A}
C {opin.sym} 320 0 0 0 {name=p2 lab=X}
C {iopin.sym} -160 -140 0 1 {name=p3 lab=VDD}
C {iopin.sym} -160 140 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=P0 l=0.40u w=1.20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=N0 l=0.45u w=0.50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -60 0 0 {name=P1 l=0.40u w=1.66u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 60 0 0 {name=N1 l=0.45u w=0.70u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=mid}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 140 -60 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 180 -90 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 180 -30 0 1 {name=l12 lab=X}
C {lab_pin.sym} 140 60 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 180 30 0 1 {name=l14 lab=X}
C {lab_pin.sym} 180 60 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 180 90 0 1 {name=l16 lab=VSS}
