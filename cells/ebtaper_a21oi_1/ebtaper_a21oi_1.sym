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
L 4 40 0 50 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
A 4 35 0 5 180 360 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=A1 dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=A2 dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=B1 dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A1} -26 -26 0 0 0.15 0.15 {}
T {A2} -26 -6 0 0 0.15 0.15 {}
T {B1} -26 14 0 0 0.15 0.15 {}
T {@symname} -30 65 0 0 0.2 0.2 {}
T {@name} -30 -75 0 0 0.2 0.2 {}
