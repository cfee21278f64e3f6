v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebtaper_a21oi_1: Y = !((A1 & A2) | B1)} -160 -360 0 0 0.4 0.4 {}
T {two fingers a pmos} -60 -300 0 0 0.3 0.3 {}
T {two A1-A2 stacks} -60 60 0 0 0.3 0.3 {}
C {ipin.sym} -220 -40 0 0 {name=p1 lab=A1}
C {ipin.sym} -220 0 0 0 {name=p2 lab=A2}
C {ipin.sym} -220 40 0 0 {name=p3 lab=B1}
C {opin.sym} 520 0 0 0 {name=p4 lab=Y}
C {iopin.sym} -220 -280 0 1 {name=p5 lab=VDD}
C {iopin.sym} -220 340 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -220 0 0 {name=P0 l=0.40u w=4.60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=P1 l=0.40u w=4.60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -100 0 0 {name=P2 l=0.40u w=4.60u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=N0 l=0.45u w=0.90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=N1 l=0.45u w=0.90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 140 0 0 {name=N2 l=0.45u w=0.90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 240 0 0 {name=N3 l=0.45u w=0.90u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 140 0 0 {name=N4 l=0.45u w=1.00u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -220 0 0 {name=l1 lab=A1}
C {lab_pin.sym} -40 -250 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -40 -220 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -40 -190 0 1 {name=l4 lab=mid_p}
C {lab_pin.sym} 80 -220 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 120 -250 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -220 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 120 -190 0 1 {name=l8 lab=mid_p}
C {lab_pin.sym} 0 -100 0 0 {name=l9 lab=B1}
C {lab_pin.sym} 40 -130 0 1 {name=l10 lab=mid_p}
C {lab_pin.sym} 40 -100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 40 -70 0 1 {name=l12 lab=Y}
C {lab_pin.sym} -20 140 0 0 {name=l13 lab=A1}
C {lab_pin.sym} 20 110 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 20 140 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l16 lab=mid0}
C {lab_pin.sym} -20 240 0 0 {name=l17 lab=A2}
C {lab_pin.sym} 20 210 0 1 {name=l18 lab=mid0}
C {lab_pin.sym} 20 240 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 140 140 0 0 {name=l21 lab=A1}
C {lab_pin.sym} 180 110 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 180 140 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 180 170 0 1 {name=l24 lab=mid1}
C {lab_pin.sym} 140 240 0 0 {name=l25 lab=A2}
C {lab_pin.sym} 180 210 0 1 {name=l26 lab=mid1}
C {lab_pin.sym} 180 240 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 180 270 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 300 140 0 0 {name=l29 lab=B1}
C {lab_pin.sym} 340 110 0 1 {name=l30 lab=Y}
C {lab_pin.sym} 340 140 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 340 170 0 1 {name=l32 lab=VSS}
