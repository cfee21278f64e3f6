v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -60 50 -60 50 60 -50 60 -50 -60 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 4 50 -10 70 -10 {}
L 4 50 10 70 10 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=D dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=OE dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=GATE dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=RESET_B dir=in}
B 5 67.5 -12.5 72.5 -7.5 {name=PGATE dir=out}
B 5 67.5 7.5 72.5 12.5 {name=NGATE dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -46 -36 0 0 0.15 0.15 {}
T {OE} -46 -16 0 0 0.15 0.15 {}
T {GATE} -46 4 0 0 0.15 0.15 {}
T {RESET_B} -46 24 0 0 0.15 0.15 {}
T {PGATE} 12 -16 0 0 0.15 0.15 {}
T {NGATE} 12 4 0 0 0.15 0.15 {}
T {@symname} -50 85 0 0 0.2 0.2 {}
T {@name} -50 -95 0 0 0.2 0.2 {}
