v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ebtaper_slice, written by slice/sizing.tcl from char/results/effort.tcl and slice/sizes.tcl; do not edit} -200 -620 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=OE}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=GATE}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=RESET_B}
C {opin.sym} 1600 -140 0 0 {name=p5 lab=PGATE}
C {opin.sym} 1600 -100 0 0 {name=p6 lab=NGATE}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VSS}
C {ebtaper_dlhrq_1/ebtaper_dlhrq_1.sym} -200 0 0 0 {name=xlatch}
C {lab_pin.sym} -250 -20 0 0 {name=l1 lab=OE}
C {lab_pin.sym} -250 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} -250 20 0 0 {name=l3 lab=RESET_B}
C {lab_pin.sym} -150 0 0 1 {name=l4 lab=EN}
C {lab_pin.sym} -200 -60 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -200 60 0 0 {name=l6 lab=VSS}
C {ebtaper_inv_1/ebtaper_inv_1.sym} -200 200 0 0 {name=xen_n}
C {lab_pin.sym} -240 200 0 0 {name=l7 lab=EN}
C {lab_pin.sym} -160 200 0 1 {name=l8 lab=EN_N}
C {lab_pin.sym} -200 160 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -200 240 0 0 {name=l10 lab=VSS}
C {ebtaper_nand2_1/ebtaper_nand2_1.sym} 100 -200 0 0 {name=xp1}
C {lab_pin.sym} 60 -210 0 0 {name=l11 lab=D}
C {lab_pin.sym} 60 -190 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 140 -200 0 1 {name=l13 lab=p1}
C {lab_pin.sym} 100 -240 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 100 -160 0 0 {name=l15 lab=VSS}
C {ebtaper_inv_4/ebtaper_inv_4.sym} 300 -200 0 0 {name=xp2}
C {lab_pin.sym} 260 -200 0 0 {name=l16 lab=p1}
C {lab_pin.sym} 340 -200 0 1 {name=l17 lab=p2}
C {lab_pin.sym} 300 -240 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 300 -160 0 0 {name=l19 lab=VSS}
C {ebtaper_inv_8/ebtaper_inv_8.sym} 500 -200 0 0 {name=xp3_1}
C {lab_pin.sym} 460 -200 0 0 {name=l20 lab=p2}
C {lab_pin.sym} 540 -200 0 1 {name=l21 lab=PGATE}
C {lab_pin.sym} 500 -240 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 500 -160 0 0 {name=l23 lab=VSS}
C {ebtaper_inv_8/ebtaper_inv_8.sym} 500 -40 0 0 {name=xp3_2}
C {lab_pin.sym} 460 -40 0 0 {name=l24 lab=p2}
C {lab_pin.sym} 540 -40 0 1 {name=l25 lab=PGATE}
C {lab_pin.sym} 500 -80 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l27 lab=VSS}
C {ebtaper_nor2_1/ebtaper_nor2_1.sym} 100 300 0 0 {name=xn1}
C {lab_pin.sym} 60 290 0 0 {name=l28 lab=EN_N}
C {lab_pin.sym} 60 310 0 0 {name=l29 lab=D}
C {lab_pin.sym} 140 300 0 1 {name=l30 lab=n1}
C {lab_pin.sym} 100 260 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 100 340 0 0 {name=l32 lab=VSS}
C {ebtaper_inv_4/ebtaper_inv_4.sym} 300 300 0 0 {name=xn2}
C {lab_pin.sym} 260 300 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 340 300 0 1 {name=l34 lab=n2}
C {lab_pin.sym} 300 260 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 300 340 0 0 {name=l36 lab=VSS}
C {ebtaper_inv_8/ebtaper_inv_8.sym} 500 300 0 0 {name=xn3}
C {lab_pin.sym} 460 300 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 540 300 0 1 {name=l38 lab=NGATE}
C {lab_pin.sym} 500 260 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 500 340 0 0 {name=l40 lab=VSS}
