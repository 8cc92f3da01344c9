v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {obuf: logic-to-pin buffer, two inverters. A logic output of the calibration block enters the
analog side here (CAL_DONE) through a transistor inverter; the second inverter restores the
polarity and drives the pin. Minimum-length standard-Vt devices, pfet 2x the nfet width
for near-equal edges; the second stage is 4x the first to drive an off-chip-sized load of
a few hundred fF in about 1 ns.
Junctions: AD/AS = W x 0.29 um (one finger).} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {opin.sym} -300 -60 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=AB}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=AB}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=VSS}
C {capa.sym} 100 160 0 0 {name=CW1 m=1 value=2f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 100 130 0 0 {name=l17 lab=AB}
C {lab_pin.sym} 100 190 0 0 {name=l18 lab=VSS}
