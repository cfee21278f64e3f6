v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -40 30 -40 30 40 -30 40 -30 -40 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 0 -30 0 {}
L 4 -50 20 -30 20 {}
L 4 30 0 50 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -30 -5 -22 0 {}
L 4 -22 0 -30 5 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=D dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=GATE dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=RESET_B dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {D} -26 -26 0 0 0.15 0.15 {}
T {RB} -26 14 0 0 0.15 0.15 {}
T {Q} 16 -6 0 0 0.15 0.15 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} -30 -75 0 0 0.2 0.2 {}
