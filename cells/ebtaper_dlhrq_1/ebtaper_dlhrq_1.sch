v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebtaper_dlhrq_1: Q follows D while GATE is high, cleared while RESET_B is low} -200 -420 0 0 0.4 0.4 {}
T {GATE buffer} -160 -330 0 0 0.3 0.3 {}
T {input, clear and feedback on store} 240 -330 0 0 0.3 0.3 {}
T {feedback and output inverters} 800 -330 0 0 0.3 0.3 {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=D}
C {ipin.sym} -300 0 0 0 {name=p2 lab=GATE}
C {ipin.sym} -300 40 0 0 {name=p3 lab=RESET_B}
C {opin.sym} 1200 0 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 240 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -160 0 0 {name=P0 l=0.40u w=1.66u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -160 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} -100 -190 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -100 -160 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -100 -130 0 1 {name=l4 lab=gate_n}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 120 0 0 {name=N0 l=0.45u w=0.70u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 120 0 0 {name=l5 lab=GATE}
C {lab_pin.sym} -100 90 0 1 {name=l6 lab=gate_n}
C {lab_pin.sym} -100 120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -100 150 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -160 0 0 {name=P1 l=0.40u w=1.66u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -160 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} 60 -190 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 60 -160 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 60 -130 0 1 {name=l12 lab=gate_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 0 {name=N1 l=0.45u w=0.70u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=gate_n}
C {lab_pin.sym} 60 90 0 1 {name=l14 lab=gate_p}
C {lab_pin.sym} 60 120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 60 150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=P2 l=0.40u w=1.00u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l17 lab=RESET_B}
C {lab_pin.sym} 220 -190 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 220 -160 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -130 0 1 {name=l20 lab=store}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -160 0 0 {name=P3 l=0.40u w=1.66u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -160 0 0 {name=l21 lab=D}
C {lab_pin.sym} 380 -190 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 380 -160 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 380 -130 0 1 {name=l24 lab=in_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -160 0 0 {name=P4 l=0.40u w=1.66u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -160 0 0 {name=l25 lab=gate_n}
C {lab_pin.sym} 540 -190 0 1 {name=l26 lab=in_p}
C {lab_pin.sym} 540 -160 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 540 -130 0 1 {name=l28 lab=store}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=N2 l=0.45u w=1.00u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 220 90 0 1 {name=l30 lab=store}
C {lab_pin.sym} 220 120 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l32 lab=in_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 120 0 0 {name=N3 l=0.45u w=1.00u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 120 0 0 {name=l33 lab=D}
C {lab_pin.sym} 380 90 0 1 {name=l34 lab=in_n}
C {lab_pin.sym} 380 120 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 380 150 0 1 {name=l36 lab=foot}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -160 0 0 {name=P5 l=0.40u w=0.70u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -160 0 0 {name=l37 lab=keep}
C {lab_pin.sym} 700 -190 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 700 -160 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 700 -130 0 1 {name=l40 lab=keep_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -160 0 0 {name=P6 l=0.40u w=0.70u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -160 0 0 {name=l41 lab=gate_p}
C {lab_pin.sym} 860 -190 0 1 {name=l42 lab=keep_p}
C {lab_pin.sym} 860 -160 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 860 -130 0 1 {name=l44 lab=store}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 120 0 0 {name=N4 l=0.45u w=0.50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l45 lab=gate_n}
C {lab_pin.sym} 540 90 0 1 {name=l46 lab=store}
C {lab_pin.sym} 540 120 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 540 150 0 1 {name=l48 lab=keep_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 120 0 0 {name=N5 l=0.45u w=0.50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 120 0 0 {name=l49 lab=keep}
C {lab_pin.sym} 700 90 0 1 {name=l50 lab=keep_n}
C {lab_pin.sym} 700 120 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 700 150 0 1 {name=l52 lab=foot}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 120 0 0 {name=N6 l=0.45u w=1.00u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l53 lab=RESET_B}
C {lab_pin.sym} 860 90 0 1 {name=l54 lab=foot}
C {lab_pin.sym} 860 120 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 860 150 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -160 0 0 {name=P7 l=0.40u w=0.70u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l57 lab=store}
C {lab_pin.sym} 1020 -190 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1020 -160 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 -130 0 1 {name=l60 lab=keep}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=N7 l=0.45u w=0.50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l61 lab=store}
C {lab_pin.sym} 1020 90 0 1 {name=l62 lab=keep}
C {lab_pin.sym} 1020 120 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -160 0 0 {name=P8 l=0.40u w=1.66u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -160 0 0 {name=l65 lab=store}
C {lab_pin.sym} 1180 -190 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1180 -160 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1180 -130 0 1 {name=l68 lab=Q}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 120 0 0 {name=N8 l=0.45u w=0.70u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 120 0 0 {name=l69 lab=store}
C {lab_pin.sym} 1180 90 0 1 {name=l70 lab=Q}
C {lab_pin.sym} 1180 120 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1180 150 0 1 {name=l72 lab=VSS}
