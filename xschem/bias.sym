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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IREF dir=inout}
L 4 -100 40 -80 40 {}
T {IREF} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=out}
L 4 -100 60 -80 60 {}
T {VBN} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBNC dir=out}
L 4 -100 80 -80 80 {}
T {VBNC} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBP dir=out}
L 4 80 0 100 0 {}
T {VBP} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VBPC dir=out}
L 4 80 20 100 20 {}
T {VBPC} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=VBCM dir=out}
L 4 80 40 100 40 {}
T {VBCM} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=VBD dir=out}
L 4 80 60 100 60 {}
T {VBD} 75 54 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
