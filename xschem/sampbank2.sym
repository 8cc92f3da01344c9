v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 350 80 350 {}
L 4 -80 -10 -80 350 {}
L 4 80 -10 80 350 {}
L 4 -100 10 -80 10 {}
T {V1P} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=V1P dir=in}
L 4 -100 30 -80 30 {}
T {V1N} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=V1N dir=in}
L 4 80 50 100 50 {}
T {VGP} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=VGP dir=inout}
L 4 80 70 100 70 {}
T {VGN} 75 64 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=VGN dir=inout}
L 4 -100 90 -80 90 {}
T {VCM} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VCM dir=in}
L 4 -100 110 -80 110 {}
T {P1} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=P1 dir=in}
L 4 -100 130 -80 130 {}
T {P1B} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=P1B dir=in}
L 4 -100 150 -80 150 {}
T {P2} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=P2 dir=in}
L 4 -100 170 -80 170 {}
T {P2B} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=P2B dir=in}
L 4 -100 190 -80 190 {}
T {Z1} -75 184 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=Z1 dir=in}
L 4 -100 210 -80 210 {}
T {Z1B} -75 204 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=Z1B dir=in}
L 4 -100 230 -80 230 {}
T {Z2} -75 224 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=Z2 dir=in}
L 4 -100 250 -80 250 {}
T {Z2B} -75 244 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=Z2B dir=in}
L 4 -100 270 -80 270 {}
T {P1E} -75 264 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=P1E dir=in}
L 4 -100 290 -80 290 {}
T {P2E} -75 284 0 0 0.15 0.15 {}
B 5 -102.5 287.5 -97.5 292.5 {name=P2E dir=in}
L 4 80 310 100 310 {}
T {VDD} 75 304 0 1 0.15 0.15 {}
B 5 97.5 307.5 102.5 312.5 {name=VDD dir=inout}
L 4 80 330 100 330 {}
T {VSS} 75 324 0 1 0.15 0.15 {}
B 5 97.5 327.5 102.5 332.5 {name=VSS dir=inout}
T {@symname} -75 360 0 0 0.2 0.2 {}
T {@name} -75 -30 0 0 0.2 0.2 {}
