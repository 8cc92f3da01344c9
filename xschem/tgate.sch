v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: NMOS + PMOS transmission gate, 1.8 V low-Vt devices.
Low-Vt pair: at ss_n40C_1v70 the standard-Vt pfet Vth is near -0.9 V, leaving a dead band near
mid-rail (0.85 V); the low-Vt pair conducts there (design review R6).
W and L are instance parameters; the pfet is 2W wide (hole mobility about half), both at L, whose
default 0.35 um is the shortest low-Vt pfet the kit models. Ron x Cs <= T/40 over VCM +-0.35 V.
Junctions: AD/AS from W x 0.29 um (one finger, minimum contacted diffusion).} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=C}
C {ipin.sym} -300 20 0 0 {name=p4 lab=CB}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
W=W L=L nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=C}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP
W='2*W' L=L nf=1 mult=1
ad="'2*W*0.29'" as="'2*W*0.29'" pd="'2*(2*W+0.29)'" ps="'2*(2*W+0.29)'"
nrd="'0.29/(2*W)'" nrs="'0.29/(2*W)'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=CB}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
