v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -80 -20 80 -20 {}
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=OUTP dir=inout}
L 4 -100 40 -80 40 {}
T {OUTP} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OUTN dir=inout}
L 4 -100 60 -80 60 {}
T {OUTN} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CMC dir=out}
L 4 -100 80 -80 80 {}
T {CMC} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VCM dir=in}
L 4 -100 100 -80 100 {}
T {VCM} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBCM dir=in}
L 4 80 0 100 0 {}
T {VBCM} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=P1 dir=in}
L 4 80 20 100 20 {}
T {P1} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=P1B dir=in}
L 4 80 40 100 40 {}
T {P1B} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=P2 dir=in}
L 4 80 60 100 60 {}
T {P2} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=P2B dir=in}
L 4 80 80 100 80 {}
T {P2B} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=HOLD dir=in}
L 4 80 100 100 100 {}
T {HOLD} 75 94 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 145 0 0 0.2 0.2 {}
