v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: cascode mirror chain from IREF = 10 uA (pushed into IREF from VDD). No loop: every branch is fed from
the one before it (IREF -> VBPC, VBP -> VBNC, VBN, VBCM, VBD), so the only operating state is on; no start-up.
Branches: IREF 10, VBP 10, VBPC 5, VBNC 5, VBN 10, VBCM 10, VBD 1 uA: about 51 uA with IREF (budget 80).
VBP and VBN come from low-voltage cascode diodes (bottom gate on the cascode's drain), so the reference
devices see the Vds of the OTA's current sources: top PMOS 5.5 x MP1 (55 uA), tail 6.25 x MN6 (66 uA).
VBCM: replica of the OTA output branch (top source + PMOS cascode + NMOS cascode + CMC sink) at 10 uA;
its sink gate is the CMC level that gives the OTA's nominal current (MN4 width trimmed at tt for 0 mV CM error).
VBD: gate of a diode nfet W=8 L=8 carrying 1.0 uA (trim-DAC units are L=8 nfets on VBD).} -600 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=IREF}
C {opin.sym} -600 -280 0 0 {name=p4 lab=VBN}
C {opin.sym} -600 -240 0 0 {name=p5 lab=VBNC}
C {opin.sym} -600 -200 0 0 {name=p6 lab=VBP}
C {opin.sym} -600 -160 0 0 {name=p7 lab=VBPC}
C {opin.sym} -600 -120 0 0 {name=p8 lab=VBCM}
C {opin.sym} -600 -80 0 0 {name=p9 lab=VBD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNR
W=2 L=1 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode, 10 uA: gate node of the two plain nfet mirrors below} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1
W=2 L=1 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {10 uA into the VBP diode stack} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN3
W=1 L=1 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VBPC}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {5 uA into the VBPC diode} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP3
W=1 L=2 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=VBPC}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VBPC}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {VBPC diode, 5 uA, W/L 1/2: VDD - VBPC = 1.47 V at tt, so the top sources keep Vsd about 0.3 V} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP1
W=16 L=4 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=P1}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {VBP reference 10 uA: unit of the OTA top source (88/4 = 5.5 x)} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP1C
W=8 L=0.5 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=P1}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=VDD}
T {cascode: MP1 sees the Vsd of the OTA top source} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP2
W=8 L=4 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=VBNC}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=VDD}
T {5 uA into the VBNC diode} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN2
W=1 L=4 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l29 lab=VBNC}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 820 630 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=VSS}
T {VBNC diode, 5 uA, W/L 1/4: VBNC about 1.0 V, NMOS sinks keep Vds about 0.3 V} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MP6
W=16 L=4 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 820 830 0 1 {name=l35 lab=P6}
C {lab_pin.sym} 820 800 0 1 {name=l36 lab=VDD}
T {10 uA into the VBN stack} 860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MP6C
W=8 L=0.5 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l37 lab=P6}
C {lab_pin.sym} 780 1000 0 0 {name=l38 lab=VBPC}
C {lab_pin.sym} 820 1030 0 1 {name=l39 lab=VBN}
C {lab_pin.sym} 820 1000 0 1 {name=l40 lab=VDD}
T {cascode} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN6C
W=4 L=0.5 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l41 lab=VBN}
C {lab_pin.sym} 780 1200 0 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 820 1230 0 1 {name=l43 lab=N6}
C {lab_pin.sym} 820 1200 0 1 {name=l44 lab=VSS}
T {cascode: MN6 sees about the OTA tail Vds (0.3 V)} 860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MN6
W=4 L=1 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l45 lab=N6}
C {lab_pin.sym} 780 1400 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 820 1430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 820 1400 0 1 {name=l48 lab=VSS}
T {VBN reference 10 uA: unit of the OTA tail (25/1 = 6.25 x)} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP4
W=16 L=4 nf=1 mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 1820 30 0 1 {name=l51 lab=P4}
C {lab_pin.sym} 1820 0 0 1 {name=l52 lab=VDD}
T {VBCM replica: 10 uA} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP4C
W=8.42 L=0.5 nf=1 mult=1
ad=2.4418 as=2.4418 pd=17.42 ps=17.42
nrd=0.0344 nrs=0.0344 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l53 lab=P4}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=VBPC}
C {lab_pin.sym} 1820 230 0 1 {name=l55 lab=VBCM}
C {lab_pin.sym} 1820 200 0 1 {name=l56 lab=VDD}
T {replica PMOS cascode, OTA density (20/0.5 at 23.75 uA)} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN4C
W=3.37 L=0.5 nf=1 mult=1
ad=0.9773 as=0.9773 pd=7.32 ps=7.32
nrd=0.0861 nrs=0.0861 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l57 lab=VBCM}
C {lab_pin.sym} 1780 400 0 0 {name=l58 lab=VBNC}
C {lab_pin.sym} 1820 430 0 1 {name=l59 lab=N4}
C {lab_pin.sym} 1820 400 0 1 {name=l60 lab=VSS}
T {replica NMOS cascode, OTA density (8/0.5 at 23.75 uA)} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MN4
W=6.85 L=6 nf=1 mult=1
ad=1.9865 as=1.9865 pd=14.28 ps=14.28
nrd=0.0423 nrs=0.0423 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l61 lab=N4}
C {lab_pin.sym} 1780 600 0 0 {name=l62 lab=VBCM}
C {lab_pin.sym} 1820 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l64 lab=VSS}
T {replica CMC sink (OTA 16/6 at 23.75 uA): width set so that VBCM equals the CMC the OTA needs at tt} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MP5
W=1 L=3.9 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 1820 830 0 1 {name=l67 lab=P5}
C {lab_pin.sym} 1820 800 0 1 {name=l68 lab=VDD}
T {VBD source 1.0 uA (length set at tt for 1.0 uA)} 1860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MP5C
W=1 L=0.5 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l69 lab=P5}
C {lab_pin.sym} 1780 1000 0 0 {name=l70 lab=VBPC}
C {lab_pin.sym} 1820 1030 0 1 {name=l71 lab=VBD}
C {lab_pin.sym} 1820 1000 0 1 {name=l72 lab=VDD}
T {cascode} 1860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MN5
W=8 L=8 nf=1 mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l73 lab=VBD}
C {lab_pin.sym} 1780 1200 0 0 {name=l74 lab=VBD}
C {lab_pin.sym} 1820 1230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l76 lab=VSS}
T {VBD diode W=8 L=8 at 1.0 uA (fixed by the trim-DAC interface)} 1860 1180 0 0 0.2 0.2 {}
C {capa.sym} 2600 0 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -30 0 1 {name=l77 lab=P1}
C {lab_pin.sym} 2600 30 0 1 {name=l78 lab=VSS}
T {estimated wire load} 2620 -20 0 0 0.2 0.2 {}
C {capa.sym} 2600 200 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 170 0 1 {name=l79 lab=P4}
C {lab_pin.sym} 2600 230 0 1 {name=l80 lab=VSS}
T {estimated wire load} 2620 180 0 0 0.2 0.2 {}
C {capa.sym} 2600 400 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 370 0 1 {name=l81 lab=P5}
C {lab_pin.sym} 2600 430 0 1 {name=l82 lab=VSS}
T {estimated wire load} 2620 380 0 0 0.2 0.2 {}
C {capa.sym} 2600 600 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 570 0 1 {name=l83 lab=P6}
C {lab_pin.sym} 2600 630 0 1 {name=l84 lab=VSS}
T {estimated wire load} 2620 580 0 0 0.2 0.2 {}
C {capa.sym} 2600 800 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 770 0 1 {name=l85 lab=N4}
C {lab_pin.sym} 2600 830 0 1 {name=l86 lab=VSS}
T {estimated wire load} 2620 780 0 0 0.2 0.2 {}
C {capa.sym} 2600 1000 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 970 0 1 {name=l87 lab=N6}
C {lab_pin.sym} 2600 1030 0 1 {name=l88 lab=VSS}
T {estimated wire load} 2620 980 0 0 0.2 0.2 {}
