v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgsw: transmission gate driven straight from one logic input D (D = 1 closes A-B).
D enters through a transistor inverter (MN1/MP1 -> DN, the pfet gate CB); a second inverter
(MN2/MP2 -> DP, the nfet gate C) makes the true phase. Used where the calibration logic drives a
switch directly: calibration switches, output shorts, integrator resets, comparator mux.
W and L pass to the tgate (nfet W, pfet 2W, low-Vt, L >= 0.35).} -500 -420 0 0 0.25 0.25 {}
C {iopin.sym} -450 -250 0 0 {name=p1 lab=A}
C {iopin.sym} -450 -210 0 0 {name=p2 lab=B}
C {ipin.sym} -450 -170 0 0 {name=p3 lab=D}
C {iopin.sym} -450 -130 0 0 {name=p4 lab=VDD}
C {iopin.sym} -450 -90 0 0 {name=p5 lab=VSS}
T {Inverters: standard-Vt, L = 0.15 (logic, rail to rail).
MN1/MP1 W 1/2 um: input gate about 3 fF for the logic bridge; drives the pfet gate
(2W x 0.35 um, about 56 fF at W = 8) in about 1 ns, which is plenty for logic-rate switching.
MN2/MP2 W 1/2 um: drives the nfet gate (half the pfet's).} -150 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=DN}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1
W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -20 -120 0 0 {name=l11 lab=D}
C {lab_pin.sym} 20 -90 0 1 {name=l12 lab=DN}
C {lab_pin.sym} 20 -120 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l14 lab=DP}
C {lab_pin.sym} 180 0 0 0 {name=l15 lab=DN}
C {lab_pin.sym} 220 30 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP2
W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 180 -120 0 0 {name=l19 lab=DN}
C {lab_pin.sym} 220 -90 0 1 {name=l20 lab=DP}
C {lab_pin.sym} 220 -120 0 1 {name=l21 lab=VDD}
T {CW1, CW2: estimated wire load on the gate nets.} 380 -180 0 0 0.2 0.2 {}
C {capa.sym} 400 -60 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 400 -90 0 0 {name=l22 lab=DN}
C {lab_pin.sym} 400 -30 0 0 {name=l23 lab=VSS}
C {capa.sym} 500 -60 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 500 -90 0 0 {name=l24 lab=DP}
C {lab_pin.sym} 500 -30 0 0 {name=l25 lab=VSS}
T {XT: the switch; nfet gate C = DP, pfet gate CB = DN.} 300 80 0 0 0.2 0.2 {}
C {tgate.sym} 400 200 0 0 {name=XT W=W L=L}
C {lab_pin.sym} 340 200 0 0 {name=l26 lab=A}
C {lab_pin.sym} 460 200 0 1 {name=l27 lab=B}
C {lab_pin.sym} 400 150 0 0 {name=l28 lab=DP}
C {lab_pin.sym} 420 150 0 1 {name=l29 lab=DN}
C {lab_pin.sym} 380 150 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 400 250 0 1 {name=l31 lab=VSS}
