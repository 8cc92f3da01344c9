v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc: double-sampled switched-capacitor CMFB. Cc (2 MIM units, 106 fF) from OUTP and from OUTN to CMC
hold the level; refresh caps Cs (1 unit, 53 fF, per side and set) are charged between VCM and VBCM on one
phase and put between the outputs and CMC on the other: set A charges on P1 and refreshes on P2, set B the
reverse, so both phases load the OTA alike. In steady state V(CMC) - Vocm = VBCM - VCM.
HOLD (logic) enters through the inverter MH; the refresh switches (to OUTP/OUTN/CMC) are enabled by
NAND(phase, not HOLD), so with HOLD = 1 neither set touches OUTP, OUTN or CMC (they keep charging on
VCM/VBCM) and Cc alone holds the CM. Switches: tgate W=1 L=0.35 (Ron about 4 kohm x 53 fF = 0.2 ns). The OTA's CMC gates (about 1.1 pF) sit on CMC too,
so the divider Cc/(Cc + Cs + Cgate) is about 0.2 and a refresh settles in about 1 us (blk_cmfb: 1.2 us at tt).
The residual CM error (-8 mV at tt, -16 mV at ff_085C) is switch charge injection on the 53 fF Cs.} -600 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=OUTN}
C {opin.sym} -600 -240 0 0 {name=p5 lab=CMC}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=VCM}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=VBCM}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=P1}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=P1B}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=P2}
C {ipin.sym} -600 0 0 0 {name=p11 lab=P2B}
C {ipin.sym} -600 40 0 0 {name=p12 lab=HOLD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MHP
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=HOLD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=HOLDB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {HOLD input inverter (minimum size, a static signal)} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MHN
W=0.5 L=0.15 nf=1 mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=HOLDB}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=HOLD}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {HOLD input inverter} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPGAa
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=ENAB}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {gating NAND, minimum size} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPGAb
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=HOLDB}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=ENAB}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {gating NAND} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNGAa
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=ENAB}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=SGA}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {gating NAND (stacked nfets 2x)} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNGAb
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=SGA}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=HOLDB}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {gating NAND} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPIA
W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=ENAB}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=ENA}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDD}
T {switch driver inverter} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNIA
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=ENA}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=ENAB}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VSS}
T {switch driver inverter} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPGBa
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 20 1830 0 1 {name=l35 lab=ENBB}
C {lab_pin.sym} 20 1800 0 1 {name=l36 lab=VDD}
T {gating NAND, minimum size} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPGBb
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l38 lab=HOLDB}
C {lab_pin.sym} 20 2030 0 1 {name=l39 lab=ENBB}
C {lab_pin.sym} 20 2000 0 1 {name=l40 lab=VDD}
T {gating NAND} 60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNGBa
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l41 lab=ENBB}
C {lab_pin.sym} -20 2200 0 0 {name=l42 lab=P1}
C {lab_pin.sym} 20 2230 0 1 {name=l43 lab=SGB}
C {lab_pin.sym} 20 2200 0 1 {name=l44 lab=VSS}
T {gating NAND (stacked nfets 2x)} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNGBb
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l45 lab=SGB}
C {lab_pin.sym} -20 2400 0 0 {name=l46 lab=HOLDB}
C {lab_pin.sym} 20 2430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l48 lab=VSS}
T {gating NAND} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPIB
W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l50 lab=ENBB}
C {lab_pin.sym} 20 2630 0 1 {name=l51 lab=ENB}
C {lab_pin.sym} 20 2600 0 1 {name=l52 lab=VDD}
T {switch driver inverter} 60 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNIB
W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l53 lab=ENB}
C {lab_pin.sym} -20 2800 0 0 {name=l54 lab=ENBB}
C {lab_pin.sym} 20 2830 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l56 lab=VSS}
T {switch driver inverter} 60 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CCP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 1200 -170 0 1 {name=l58 lab=CMC}
T {Cc, OUTP side, unit 1 of 2 (5x5 um, 53 fF)} 1240 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CCP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 1200 30 0 1 {name=l60 lab=CMC}
T {Cc, OUTP side, unit 2} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CCN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l61 lab=OUTN}
C {lab_pin.sym} 1200 230 0 1 {name=l62 lab=CMC}
T {Cc, OUTN side, unit 1 of 2} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CCN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l63 lab=OUTN}
C {lab_pin.sym} 1200 430 0 1 {name=l64 lab=CMC}
T {Cc, OUTN side, unit 2} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CSAP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l65 lab=TAP}
C {lab_pin.sym} 1200 730 0 1 {name=l66 lab=BAP}
T {Cs set A, OUTP side (1 unit, 53 fF)} 1240 680 0 0 0.2 0.2 {}
C {tgate.sym} 1800 600 0 0 {name=XSAP1 W=1 L=0.35}
C {lab_pin.sym} 1740 600 0 0 {name=l67 lab=TAP}
C {lab_pin.sym} 1860 600 0 1 {name=l68 lab=VCM}
C {lab_pin.sym} 1800 550 0 1 {name=l69 lab=P1}
C {lab_pin.sym} 1820 550 0 1 {name=l70 lab=P1B}
C {lab_pin.sym} 1780 550 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1800 650 0 1 {name=l72 lab=VSS}
T {charge: top plate to VCM} 1870 570 0 0 0.2 0.2 {}
C {tgate.sym} 2400 600 0 0 {name=XSAP2 W=1 L=0.35}
C {lab_pin.sym} 2340 600 0 0 {name=l73 lab=BAP}
C {lab_pin.sym} 2460 600 0 1 {name=l74 lab=VBCM}
C {lab_pin.sym} 2400 550 0 1 {name=l75 lab=P1}
C {lab_pin.sym} 2420 550 0 1 {name=l76 lab=P1B}
C {lab_pin.sym} 2380 550 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2400 650 0 1 {name=l78 lab=VSS}
T {charge: bottom plate to VBCM} 2470 570 0 0 0.2 0.2 {}
C {tgate.sym} 1800 800 0 0 {name=XSAP3 W=1 L=0.35}
C {lab_pin.sym} 1740 800 0 0 {name=l79 lab=TAP}
C {lab_pin.sym} 1860 800 0 1 {name=l80 lab=OUTP}
C {lab_pin.sym} 1800 750 0 1 {name=l81 lab=ENA}
C {lab_pin.sym} 1820 750 0 1 {name=l82 lab=ENAB}
C {lab_pin.sym} 1780 750 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1800 850 0 1 {name=l84 lab=VSS}
T {refresh: top plate to the output} 1870 770 0 0 0.2 0.2 {}
C {tgate.sym} 2400 800 0 0 {name=XSAP4 W=1 L=0.35}
C {lab_pin.sym} 2340 800 0 0 {name=l85 lab=BAP}
C {lab_pin.sym} 2460 800 0 1 {name=l86 lab=CMC}
C {lab_pin.sym} 2400 750 0 1 {name=l87 lab=ENA}
C {lab_pin.sym} 2420 750 0 1 {name=l88 lab=ENAB}
C {lab_pin.sym} 2380 750 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2400 850 0 1 {name=l90 lab=VSS}
T {refresh: bottom plate to CMC} 2470 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=CSAN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 1 {name=l91 lab=TAN}
C {lab_pin.sym} 1200 1130 0 1 {name=l92 lab=BAN}
T {Cs set A, OUTN side (1 unit, 53 fF)} 1240 1080 0 0 0.2 0.2 {}
C {tgate.sym} 1800 1000 0 0 {name=XSAN1 W=1 L=0.35}
C {lab_pin.sym} 1740 1000 0 0 {name=l93 lab=TAN}
C {lab_pin.sym} 1860 1000 0 1 {name=l94 lab=VCM}
C {lab_pin.sym} 1800 950 0 1 {name=l95 lab=P1}
C {lab_pin.sym} 1820 950 0 1 {name=l96 lab=P1B}
C {lab_pin.sym} 1780 950 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1800 1050 0 1 {name=l98 lab=VSS}
T {charge: top plate to VCM} 1870 970 0 0 0.2 0.2 {}
C {tgate.sym} 2400 1000 0 0 {name=XSAN2 W=1 L=0.35}
C {lab_pin.sym} 2340 1000 0 0 {name=l99 lab=BAN}
C {lab_pin.sym} 2460 1000 0 1 {name=l100 lab=VBCM}
C {lab_pin.sym} 2400 950 0 1 {name=l101 lab=P1}
C {lab_pin.sym} 2420 950 0 1 {name=l102 lab=P1B}
C {lab_pin.sym} 2380 950 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2400 1050 0 1 {name=l104 lab=VSS}
T {charge: bottom plate to VBCM} 2470 970 0 0 0.2 0.2 {}
C {tgate.sym} 1800 1200 0 0 {name=XSAN3 W=1 L=0.35}
C {lab_pin.sym} 1740 1200 0 0 {name=l105 lab=TAN}
C {lab_pin.sym} 1860 1200 0 1 {name=l106 lab=OUTN}
C {lab_pin.sym} 1800 1150 0 1 {name=l107 lab=ENA}
C {lab_pin.sym} 1820 1150 0 1 {name=l108 lab=ENAB}
C {lab_pin.sym} 1780 1150 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1800 1250 0 1 {name=l110 lab=VSS}
T {refresh: top plate to the output} 1870 1170 0 0 0.2 0.2 {}
C {tgate.sym} 2400 1200 0 0 {name=XSAN4 W=1 L=0.35}
C {lab_pin.sym} 2340 1200 0 0 {name=l111 lab=BAN}
C {lab_pin.sym} 2460 1200 0 1 {name=l112 lab=CMC}
C {lab_pin.sym} 2400 1150 0 1 {name=l113 lab=ENA}
C {lab_pin.sym} 2420 1150 0 1 {name=l114 lab=ENAB}
C {lab_pin.sym} 2380 1150 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 2400 1250 0 1 {name=l116 lab=VSS}
T {refresh: bottom plate to CMC} 2470 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CSBP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l117 lab=TBP}
C {lab_pin.sym} 1200 1530 0 1 {name=l118 lab=BBP}
T {Cs set B, OUTP side (1 unit, 53 fF)} 1240 1480 0 0 0.2 0.2 {}
C {tgate.sym} 1800 1400 0 0 {name=XSBP1 W=1 L=0.35}
C {lab_pin.sym} 1740 1400 0 0 {name=l119 lab=TBP}
C {lab_pin.sym} 1860 1400 0 1 {name=l120 lab=VCM}
C {lab_pin.sym} 1800 1350 0 1 {name=l121 lab=P2}
C {lab_pin.sym} 1820 1350 0 1 {name=l122 lab=P2B}
C {lab_pin.sym} 1780 1350 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 1800 1450 0 1 {name=l124 lab=VSS}
T {charge: top plate to VCM} 1870 1370 0 0 0.2 0.2 {}
C {tgate.sym} 2400 1400 0 0 {name=XSBP2 W=1 L=0.35}
C {lab_pin.sym} 2340 1400 0 0 {name=l125 lab=BBP}
C {lab_pin.sym} 2460 1400 0 1 {name=l126 lab=VBCM}
C {lab_pin.sym} 2400 1350 0 1 {name=l127 lab=P2}
C {lab_pin.sym} 2420 1350 0 1 {name=l128 lab=P2B}
C {lab_pin.sym} 2380 1350 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2400 1450 0 1 {name=l130 lab=VSS}
T {charge: bottom plate to VBCM} 2470 1370 0 0 0.2 0.2 {}
C {tgate.sym} 1800 1600 0 0 {name=XSBP3 W=1 L=0.35}
C {lab_pin.sym} 1740 1600 0 0 {name=l131 lab=TBP}
C {lab_pin.sym} 1860 1600 0 1 {name=l132 lab=OUTP}
C {lab_pin.sym} 1800 1550 0 1 {name=l133 lab=ENB}
C {lab_pin.sym} 1820 1550 0 1 {name=l134 lab=ENBB}
C {lab_pin.sym} 1780 1550 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1800 1650 0 1 {name=l136 lab=VSS}
T {refresh: top plate to the output} 1870 1570 0 0 0.2 0.2 {}
C {tgate.sym} 2400 1600 0 0 {name=XSBP4 W=1 L=0.35}
C {lab_pin.sym} 2340 1600 0 0 {name=l137 lab=BBP}
C {lab_pin.sym} 2460 1600 0 1 {name=l138 lab=CMC}
C {lab_pin.sym} 2400 1550 0 1 {name=l139 lab=ENB}
C {lab_pin.sym} 2420 1550 0 1 {name=l140 lab=ENBB}
C {lab_pin.sym} 2380 1550 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 2400 1650 0 1 {name=l142 lab=VSS}
T {refresh: bottom plate to CMC} 2470 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1900 0 0 {name=CSBN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1870 0 1 {name=l143 lab=TBN}
C {lab_pin.sym} 1200 1930 0 1 {name=l144 lab=BBN}
T {Cs set B, OUTN side (1 unit, 53 fF)} 1240 1880 0 0 0.2 0.2 {}
C {tgate.sym} 1800 1800 0 0 {name=XSBN1 W=1 L=0.35}
C {lab_pin.sym} 1740 1800 0 0 {name=l145 lab=TBN}
C {lab_pin.sym} 1860 1800 0 1 {name=l146 lab=VCM}
C {lab_pin.sym} 1800 1750 0 1 {name=l147 lab=P2}
C {lab_pin.sym} 1820 1750 0 1 {name=l148 lab=P2B}
C {lab_pin.sym} 1780 1750 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1800 1850 0 1 {name=l150 lab=VSS}
T {charge: top plate to VCM} 1870 1770 0 0 0.2 0.2 {}
C {tgate.sym} 2400 1800 0 0 {name=XSBN2 W=1 L=0.35}
C {lab_pin.sym} 2340 1800 0 0 {name=l151 lab=BBN}
C {lab_pin.sym} 2460 1800 0 1 {name=l152 lab=VBCM}
C {lab_pin.sym} 2400 1750 0 1 {name=l153 lab=P2}
C {lab_pin.sym} 2420 1750 0 1 {name=l154 lab=P2B}
C {lab_pin.sym} 2380 1750 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 2400 1850 0 1 {name=l156 lab=VSS}
T {charge: bottom plate to VBCM} 2470 1770 0 0 0.2 0.2 {}
C {tgate.sym} 1800 2000 0 0 {name=XSBN3 W=1 L=0.35}
C {lab_pin.sym} 1740 2000 0 0 {name=l157 lab=TBN}
C {lab_pin.sym} 1860 2000 0 1 {name=l158 lab=OUTN}
C {lab_pin.sym} 1800 1950 0 1 {name=l159 lab=ENB}
C {lab_pin.sym} 1820 1950 0 1 {name=l160 lab=ENBB}
C {lab_pin.sym} 1780 1950 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1800 2050 0 1 {name=l162 lab=VSS}
T {refresh: top plate to the output} 1870 1970 0 0 0.2 0.2 {}
C {tgate.sym} 2400 2000 0 0 {name=XSBN4 W=1 L=0.35}
C {lab_pin.sym} 2340 2000 0 0 {name=l163 lab=BBN}
C {lab_pin.sym} 2460 2000 0 1 {name=l164 lab=CMC}
C {lab_pin.sym} 2400 1950 0 1 {name=l165 lab=ENB}
C {lab_pin.sym} 2420 1950 0 1 {name=l166 lab=ENBB}
C {lab_pin.sym} 2380 1950 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 2400 2050 0 1 {name=l168 lab=VSS}
T {refresh: bottom plate to CMC} 2470 1970 0 0 0.2 0.2 {}
C {capa.sym} 3000 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -30 0 1 {name=l169 lab=CMC}
C {lab_pin.sym} 3000 30 0 1 {name=l170 lab=VSS}
T {estimated wire load} 3020 -20 0 0 0.2 0.2 {}
C {capa.sym} 3000 200 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 170 0 1 {name=l171 lab=TAP}
C {lab_pin.sym} 3000 230 0 1 {name=l172 lab=VSS}
T {estimated wire load} 3020 180 0 0 0.2 0.2 {}
C {capa.sym} 3000 400 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 370 0 1 {name=l173 lab=BAP}
C {lab_pin.sym} 3000 430 0 1 {name=l174 lab=VSS}
T {estimated wire load} 3020 380 0 0 0.2 0.2 {}
C {capa.sym} 3000 600 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 570 0 1 {name=l175 lab=TAN}
C {lab_pin.sym} 3000 630 0 1 {name=l176 lab=VSS}
T {estimated wire load} 3020 580 0 0 0.2 0.2 {}
C {capa.sym} 3000 800 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 770 0 1 {name=l177 lab=BAN}
C {lab_pin.sym} 3000 830 0 1 {name=l178 lab=VSS}
T {estimated wire load} 3020 780 0 0 0.2 0.2 {}
C {capa.sym} 3000 1000 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 970 0 1 {name=l179 lab=TBP}
C {lab_pin.sym} 3000 1030 0 1 {name=l180 lab=VSS}
T {estimated wire load} 3020 980 0 0 0.2 0.2 {}
C {capa.sym} 3000 1200 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 1170 0 1 {name=l181 lab=BBP}
C {lab_pin.sym} 3000 1230 0 1 {name=l182 lab=VSS}
T {estimated wire load} 3020 1180 0 0 0.2 0.2 {}
C {capa.sym} 3000 1400 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 1370 0 1 {name=l183 lab=TBN}
C {lab_pin.sym} 3000 1430 0 1 {name=l184 lab=VSS}
T {estimated wire load} 3020 1380 0 0 0.2 0.2 {}
C {capa.sym} 3000 1600 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 1570 0 1 {name=l185 lab=BBN}
C {lab_pin.sym} 3000 1630 0 1 {name=l186 lab=VSS}
T {estimated wire load} 3020 1580 0 0 0.2 0.2 {}
