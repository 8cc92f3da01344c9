v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L"
template="name=x1 W=2 L=0.35"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 -20 -50 -20 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=D dir=in}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {A} -37 -6 0 0 0.15 0.15 {}
T {B} 37 -6 0 1 0.15 0.15 {}
T {D} 3 -28 0 0 0.15 0.15 {}
T {@symname W=@W L=@L} -30 10 0 0 0.15 0.15 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
