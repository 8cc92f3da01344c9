v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VBD dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=D0 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=D1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D2 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=D3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=D4 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=D5 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=HALF dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=IP dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=IN dir=inout}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 10 -60 10 {}
L 4 -80 40 -60 40 {}
L 4 -80 70 -60 70 {}
L 4 -80 110 -60 110 {}
L 4 60 -40 80 -40 {}
L 4 60 40 80 40 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 65 -155 0 0 0.2 0.2 {}
T {VDD} 5 -138 0 0 0.15 0.15 {}
T {VSS} 5 125 0 0 0.15 0.15 {}
T {VBD} -55 -127 0 0 0.15 0.15 {}
T {D0} -55 -87 0 0 0.15 0.15 {}
T {D1} -55 -57 0 0 0.15 0.15 {}
T {D2} -55 -27 0 0 0.15 0.15 {}
T {D3} -55 3 0 0 0.15 0.15 {}
T {D4} -55 33 0 0 0.15 0.15 {}
T {D5} -55 63 0 0 0.15 0.15 {}
T {HALF} -55 103 0 0 0.15 0.15 {}
T {IP} 35 -47 0 0 0.15 0.15 {}
T {IN} 35 33 0 0 0.15 0.15 {}
