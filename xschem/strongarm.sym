v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=CLK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 50 -60 50 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {VDD} 5 -58 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {INP} -55 -27 0 0 0.15 0.15 {}
T {INN} -55 13 0 0 0.15 0.15 {}
T {CLK} -55 43 0 0 0.15 0.15 {}
T {OUTP} 25 -27 0 0 0.15 0.15 {}
T {OUTN} 25 13 0 0 0.15 0.15 {}
