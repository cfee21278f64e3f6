v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebtaper_nand3_1: Y = !(A & B & C)} -160 -260 0 0 0.4 0.4 {}
C {ipin.sym} -220 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -220 0 0 0 {name=p2 lab=B}
C {ipin.sym} -220 40 0 0 {name=p3 lab=C}
C {opin.sym} 360 0 0 0 {name=p4 lab=Y}
C {iopin.sym} -220 -180 0 1 {name=p5 lab=VDD}
C {iopin.sym} -220 280 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -120 0 0 {name=P0 l=0.40u w=2.50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -120 0 0 {name=P1 l=0.40u w=2.50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -120 0 0 {name=P2 l=0.40u w=2.50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=N0 l=0.45u w=1.50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=N1 l=0.45u w=1.50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=N2 l=0.45u w=1.50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -120 0 0 {name=l1 lab=A}
C {lab_pin.sym} -40 -150 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -40 -120 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -40 -90 0 1 {name=l4 lab=Y}
C {lab_pin.sym} 80 -120 0 0 {name=l5 lab=B}
C {lab_pin.sym} 120 -150 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -120 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -90 0 1 {name=l8 lab=Y}
C {lab_pin.sym} 240 -120 0 0 {name=l9 lab=C}
C {lab_pin.sym} 280 -150 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 280 -120 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 280 -90 0 1 {name=l12 lab=Y}
C {lab_pin.sym} -20 40 0 0 {name=l13 lab=A}
C {lab_pin.sym} 20 10 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 20 40 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l16 lab=upper}
C {lab_pin.sym} -20 140 0 0 {name=l17 lab=B}
C {lab_pin.sym} 20 110 0 1 {name=l18 lab=upper}
C {lab_pin.sym} 20 140 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l20 lab=lower}
C {lab_pin.sym} -20 240 0 0 {name=l21 lab=C}
C {lab_pin.sym} 20 210 0 1 {name=l22 lab=lower}
C {lab_pin.sym} 20 240 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=VSS}
