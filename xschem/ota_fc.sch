v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: fully differential folded-cascode OTA, NMOS low-Vt input pair (sized at tt from benches/blocks/ota_ac.sp).
Currents (IREF = 10 uA in the bias cell): tail 66 uA (33 uA a side), top PMOS sources 55 uA each,
output branches 21 uA each: OTA supply current 109 uA at tt. Full slew: 21 V/us down, 33 V/us up into 1 pF.
TRP is the folding node that feeds OUTP (drain of the INN device), TRN the one that feeds OUTN (drain of
the INP device). Sinking an extra dI from TRP lowers OUTP: the same as an input INP-INN of -dI/gm.
CMC drives the bottom NMOS sinks under the output cascodes: raising CMC lowers the output common mode;
nominal CMC = VBCM (the bias cell's replica of this output branch).
Offset: input pair 100 x 2 um each (200 um2, the largest term); the loads are long and at high Vdsat so their gm is
low against the pair's (PMOS sources 0.38 mS, NMOS sinks 0.15 mS, pair 0.63 mS): sigma(Vos) 0.62 mV at tt.
The pair's 200 um2 costs phase: its gate-drain transcapacitance against 1 pF gives 53 deg in unity feedback.} -600 -720 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -600 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 -200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=CMC}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=TRP}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=TRN}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=VBN}
C {ipin.sym} -600 0 0 0 {name=p11 lab=VBNC}
C {ipin.sym} -600 40 0 0 {name=p12 lab=VBP}
C {ipin.sym} -600 80 0 0 {name=p13 lab=VBPC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MIP
W=100 L=2 nf=20 mult=1
ad=14.5 as=15.95 pd=105.8 ps=116.38
nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=TRN}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {input pair, low-Vt: at ss_n40C_1v70 with inputs at VCM the tail keeps Vds 0.23 V, Vdsat 0.11 V;\nweak inversion (gm/Id 19, gm 0.63 mS at 33 uA, tt); 200 um2 for sigma(Vos)} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MIN
W=100 L=2 nf=20 mult=1
ad=14.5 as=15.95 pd=105.8 ps=116.38
nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l5 lab=TRP}
C {lab_pin.sym} -20 600 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 20 630 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 600 0 1 {name=l8 lab=VSS}
T {matched to MIP (separate instance, own mismatch draw)} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MT
W=25 L=1 nf=5 mult=1
ad=4.35 as=4.35 pd=31.74 ps=31.74
nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 800 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 830 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l12 lab=VSS}
T {tail 66 uA: 6.25 x the bias cell VBN diode (4/1), Vdsat 0.14 V (0.11 V at ss_n40C) for headroom} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPTP
W=88 L=4 nf=8 mult=1
ad=12.76 as=15.95 pd=90.32 ps=112.9
nrd=0.0033 nrs=0.0033 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 820 -170 0 1 {name=l15 lab=TRP}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=VDD}
T {top source 55 uA, L = 4, Vdsat 0.24 V: low gm (0.38 mS) against the pair, 352 um2, for offset;\n5.5 x the bias cell pfet (16/4 at 10 uA)} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPTN
W=88 L=4 nf=8 mult=1
ad=12.76 as=15.95 pd=90.32 ps=112.9
nrd=0.0033 nrs=0.0033 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=TRN}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {matched to MPTP} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPCP
W=20 L=0.5 nf=2 mult=1
ad=2.9 as=5.8 pd=20.58 ps=41.16
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=TRP}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=VDD}
T {PMOS cascode, 21 uA, Vdsat 0.13 V, gm 0.28 mS: short L for a far folding-node pole} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPCN
W=20 L=0.5 nf=2 mult=1
ad=2.9 as=5.8 pd=20.58 ps=41.16
nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=TRN}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=VDD}
T {matched to MPCP} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNCP
W=8 L=0.5 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 780 600 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 820 630 0 1 {name=l31 lab=BP}
C {lab_pin.sym} 820 600 0 1 {name=l32 lab=VSS}
T {NMOS cascode, 21 uA, Vdsat 0.10 V: output swing floor near 0.35 V} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNCN
W=8 L=0.5 nf=2 mult=1
ad=1.16 as=2.32 pd=8.58 ps=17.16
nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 780 800 0 0 {name=l34 lab=VBNC}
C {lab_pin.sym} 820 830 0 1 {name=l35 lab=BN}
C {lab_pin.sym} 820 800 0 1 {name=l36 lab=VSS}
T {matched to MNCP} 860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNBP
W=16 L=6 nf=2 mult=1
ad=2.32 as=4.64 pd=16.58 ps=33.16
nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l37 lab=BP}
C {lab_pin.sym} 780 1000 0 0 {name=l38 lab=CMC}
C {lab_pin.sym} 820 1030 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l40 lab=VSS}
T {CMFB-controlled sink 21 uA (gate CMC), 16/6, Vdsat 0.23 V: low gm (0.15 mS) for offset;\nreplicated in the bias cell at VBCM} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNBN
W=16 L=6 nf=2 mult=1
ad=2.32 as=4.64 pd=16.58 ps=33.16
nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l41 lab=BN}
C {lab_pin.sym} 780 1200 0 0 {name=l42 lab=CMC}
C {lab_pin.sym} 820 1230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l44 lab=VSS}
T {matched to MNBP} 860 1180 0 0 0.2 0.2 {}
