v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -400 0 0 {name=p1 lab=V1P}
C {ipin.sym} -1200 -360 0 0 {name=p2 lab=V1N}
C {iopin.sym} -1200 -320 0 0 {name=p3 lab=VGP}
C {iopin.sym} -1200 -280 0 0 {name=p4 lab=VGN}
C {ipin.sym} -1200 -240 0 0 {name=p5 lab=VCM}
C {ipin.sym} -1200 -200 0 0 {name=p6 lab=P1}
C {ipin.sym} -1200 -160 0 0 {name=p7 lab=P1B}
C {ipin.sym} -1200 -120 0 0 {name=p8 lab=P1E}
C {ipin.sym} -1200 -80 0 0 {name=p9 lab=P1EB}
C {ipin.sym} -1200 -40 0 0 {name=p10 lab=P2}
C {ipin.sym} -1200 0 0 0 {name=p11 lab=P2B}
C {ipin.sym} -1200 40 0 0 {name=p12 lab=P2E}
C {ipin.sym} -1200 80 0 0 {name=p13 lab=P2EB}
C {iopin.sym} -1200 120 0 0 {name=p14 lab=VDD}
C {iopin.sym} -1200 160 0 0 {name=p15 lab=VSS}
T {sampbank2: integrator 2's C2, double-sampled (sets A and B), bottom-plate sampling.
C2 = 2 units (cap_mim_m3_1 5 x 5 um, each its own instance) per set and side. Right plate to VCM on the
sampling early phase, to the virtual ground on the delivering early phase; left plate to V1 on the
sampling phase, to VCM on the delivering phase. Sign +k2: crossed, V1P -> VGN (OTA2 INN), V1N -> VGP.} -1200 -900 0 0 0.25 0.25 {}
T {Switch sizes: tgate W 1 (low-Vt, L 0.35; about 8 kohm at ss_n40C_1v70) on 2 units (0.106 pF):
0.87 ns each, 1.7 ns in series, under T/40 = 2.5 ns; the smallest gate load on the phases.
CW*: estimated wire load, 5 fF on each left plate, 10 fF on each right plate.} -1200 500 0 0 0.2 0.2 {}
T {Set A, side P: samples on P1 (P1E opens its right plates first), delivers into VGP on P2 (P2E).} -600 -150 0 0 0.2 0.2 {}
C {tgate.sym} -600 0 0 0 {name=XRAP W=1 L=0.35}
C {lab_pin.sym} -660 0 0 0 {name=l16 lab=RAP}
C {lab_pin.sym} -540 0 0 1 {name=l17 lab=VCM}
C {lab_pin.sym} -600 -50 0 0 {name=l18 lab=P1E}
C {lab_pin.sym} -580 -50 0 1 {name=l19 lab=P1EB}
C {lab_pin.sym} -620 -50 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -600 50 0 1 {name=l21 lab=VSS}
C {tgate.sym} -400 0 0 0 {name=XGAP W=1 L=0.35}
C {lab_pin.sym} -460 0 0 0 {name=l22 lab=RAP}
C {lab_pin.sym} -340 0 0 1 {name=l23 lab=VGP}
C {lab_pin.sym} -400 -50 0 0 {name=l24 lab=P2E}
C {lab_pin.sym} -380 -50 0 1 {name=l25 lab=P2EB}
C {lab_pin.sym} -420 -50 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -400 50 0 1 {name=l27 lab=VSS}
C {capa.sym} -270 0 0 0 {name=CWRAP m=1 value=10f}
C {lab_pin.sym} -270 -30 0 0 {name=l28 lab=RAP}
C {lab_pin.sym} -270 30 0 0 {name=l29 lab=VSS}
C {tgate.sym} -150 0 0 0 {name=XSC2AP W=1 L=0.35}
C {lab_pin.sym} -210 0 0 0 {name=l30 lab=V1N}
C {lab_pin.sym} -90 0 0 1 {name=l31 lab=LC2AP}
C {lab_pin.sym} -150 -50 0 0 {name=l32 lab=P1}
C {lab_pin.sym} -130 -50 0 1 {name=l33 lab=P1B}
C {lab_pin.sym} -170 -50 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -150 50 0 1 {name=l35 lab=VSS}
C {tgate.sym} 50 0 0 0 {name=XZC2AP W=1 L=0.35}
C {lab_pin.sym} -10 0 0 0 {name=l36 lab=LC2AP}
C {lab_pin.sym} 110 0 0 1 {name=l37 lab=VCM}
C {lab_pin.sym} 50 -50 0 0 {name=l38 lab=P2}
C {lab_pin.sym} 70 -50 0 1 {name=l39 lab=P2B}
C {lab_pin.sym} 30 -50 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 50 50 0 1 {name=l41 lab=VSS}
C {capa.sym} 180 0 0 0 {name=CWLC2AP m=1 value=5f}
C {lab_pin.sym} 180 -30 0 0 {name=l42 lab=LC2AP}
C {lab_pin.sym} 180 30 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 0 0 0 {name=C2AP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l44 lab=RAP}
C {lab_pin.sym} 270 30 0 0 {name=l45 lab=LC2AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=C2AP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l46 lab=RAP}
C {lab_pin.sym} 340 30 0 0 {name=l47 lab=LC2AP}
T {Set A, side N: samples on P1 (P1E opens its right plates first), delivers into VGN on P2 (P2E).} -600 100 0 0 0.2 0.2 {}
C {tgate.sym} -600 250 0 0 {name=XRAN W=1 L=0.35}
C {lab_pin.sym} -660 250 0 0 {name=l48 lab=RAN}
C {lab_pin.sym} -540 250 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} -600 200 0 0 {name=l50 lab=P1E}
C {lab_pin.sym} -580 200 0 1 {name=l51 lab=P1EB}
C {lab_pin.sym} -620 200 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} -600 300 0 1 {name=l53 lab=VSS}
C {tgate.sym} -400 250 0 0 {name=XGAN W=1 L=0.35}
C {lab_pin.sym} -460 250 0 0 {name=l54 lab=RAN}
C {lab_pin.sym} -340 250 0 1 {name=l55 lab=VGN}
C {lab_pin.sym} -400 200 0 0 {name=l56 lab=P2E}
C {lab_pin.sym} -380 200 0 1 {name=l57 lab=P2EB}
C {lab_pin.sym} -420 200 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} -400 300 0 1 {name=l59 lab=VSS}
C {capa.sym} -270 250 0 0 {name=CWRAN m=1 value=10f}
C {lab_pin.sym} -270 220 0 0 {name=l60 lab=RAN}
C {lab_pin.sym} -270 280 0 0 {name=l61 lab=VSS}
C {tgate.sym} -150 250 0 0 {name=XSC2AN W=1 L=0.35}
C {lab_pin.sym} -210 250 0 0 {name=l62 lab=V1P}
C {lab_pin.sym} -90 250 0 1 {name=l63 lab=LC2AN}
C {lab_pin.sym} -150 200 0 0 {name=l64 lab=P1}
C {lab_pin.sym} -130 200 0 1 {name=l65 lab=P1B}
C {lab_pin.sym} -170 200 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} -150 300 0 1 {name=l67 lab=VSS}
C {tgate.sym} 50 250 0 0 {name=XZC2AN W=1 L=0.35}
C {lab_pin.sym} -10 250 0 0 {name=l68 lab=LC2AN}
C {lab_pin.sym} 110 250 0 1 {name=l69 lab=VCM}
C {lab_pin.sym} 50 200 0 0 {name=l70 lab=P2}
C {lab_pin.sym} 70 200 0 1 {name=l71 lab=P2B}
C {lab_pin.sym} 30 200 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 50 300 0 1 {name=l73 lab=VSS}
C {capa.sym} 180 250 0 0 {name=CWLC2AN m=1 value=5f}
C {lab_pin.sym} 180 220 0 0 {name=l74 lab=LC2AN}
C {lab_pin.sym} 180 280 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 250 0 0 {name=C2AN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l76 lab=RAN}
C {lab_pin.sym} 270 280 0 0 {name=l77 lab=LC2AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 250 0 0 {name=C2AN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 220 0 0 {name=l78 lab=RAN}
C {lab_pin.sym} 340 280 0 0 {name=l79 lab=LC2AN}
T {Set B, side P: samples on P2 (P2E opens its right plates first), delivers into VGP on P1 (P1E).} -600 350 0 0 0.2 0.2 {}
C {tgate.sym} -600 500 0 0 {name=XRBP W=1 L=0.35}
C {lab_pin.sym} -660 500 0 0 {name=l80 lab=RBP}
C {lab_pin.sym} -540 500 0 1 {name=l81 lab=VCM}
C {lab_pin.sym} -600 450 0 0 {name=l82 lab=P2E}
C {lab_pin.sym} -580 450 0 1 {name=l83 lab=P2EB}
C {lab_pin.sym} -620 450 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} -600 550 0 1 {name=l85 lab=VSS}
C {tgate.sym} -400 500 0 0 {name=XGBP W=1 L=0.35}
C {lab_pin.sym} -460 500 0 0 {name=l86 lab=RBP}
C {lab_pin.sym} -340 500 0 1 {name=l87 lab=VGP}
C {lab_pin.sym} -400 450 0 0 {name=l88 lab=P1E}
C {lab_pin.sym} -380 450 0 1 {name=l89 lab=P1EB}
C {lab_pin.sym} -420 450 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} -400 550 0 1 {name=l91 lab=VSS}
C {capa.sym} -270 500 0 0 {name=CWRBP m=1 value=10f}
C {lab_pin.sym} -270 470 0 0 {name=l92 lab=RBP}
C {lab_pin.sym} -270 530 0 0 {name=l93 lab=VSS}
C {tgate.sym} -150 500 0 0 {name=XSC2BP W=1 L=0.35}
C {lab_pin.sym} -210 500 0 0 {name=l94 lab=V1N}
C {lab_pin.sym} -90 500 0 1 {name=l95 lab=LC2BP}
C {lab_pin.sym} -150 450 0 0 {name=l96 lab=P2}
C {lab_pin.sym} -130 450 0 1 {name=l97 lab=P2B}
C {lab_pin.sym} -170 450 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} -150 550 0 1 {name=l99 lab=VSS}
C {tgate.sym} 50 500 0 0 {name=XZC2BP W=1 L=0.35}
C {lab_pin.sym} -10 500 0 0 {name=l100 lab=LC2BP}
C {lab_pin.sym} 110 500 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 50 450 0 0 {name=l102 lab=P1}
C {lab_pin.sym} 70 450 0 1 {name=l103 lab=P1B}
C {lab_pin.sym} 30 450 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 50 550 0 1 {name=l105 lab=VSS}
C {capa.sym} 180 500 0 0 {name=CWLC2BP m=1 value=5f}
C {lab_pin.sym} 180 470 0 0 {name=l106 lab=LC2BP}
C {lab_pin.sym} 180 530 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 500 0 0 {name=C2BP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l108 lab=RBP}
C {lab_pin.sym} 270 530 0 0 {name=l109 lab=LC2BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 500 0 0 {name=C2BP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l110 lab=RBP}
C {lab_pin.sym} 340 530 0 0 {name=l111 lab=LC2BP}
T {Set B, side N: samples on P2 (P2E opens its right plates first), delivers into VGN on P1 (P1E).} -600 600 0 0 0.2 0.2 {}
C {tgate.sym} -600 750 0 0 {name=XRBN W=1 L=0.35}
C {lab_pin.sym} -660 750 0 0 {name=l112 lab=RBN}
C {lab_pin.sym} -540 750 0 1 {name=l113 lab=VCM}
C {lab_pin.sym} -600 700 0 0 {name=l114 lab=P2E}
C {lab_pin.sym} -580 700 0 1 {name=l115 lab=P2EB}
C {lab_pin.sym} -620 700 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} -600 800 0 1 {name=l117 lab=VSS}
C {tgate.sym} -400 750 0 0 {name=XGBN W=1 L=0.35}
C {lab_pin.sym} -460 750 0 0 {name=l118 lab=RBN}
C {lab_pin.sym} -340 750 0 1 {name=l119 lab=VGN}
C {lab_pin.sym} -400 700 0 0 {name=l120 lab=P1E}
C {lab_pin.sym} -380 700 0 1 {name=l121 lab=P1EB}
C {lab_pin.sym} -420 700 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} -400 800 0 1 {name=l123 lab=VSS}
C {capa.sym} -270 750 0 0 {name=CWRBN m=1 value=10f}
C {lab_pin.sym} -270 720 0 0 {name=l124 lab=RBN}
C {lab_pin.sym} -270 780 0 0 {name=l125 lab=VSS}
C {tgate.sym} -150 750 0 0 {name=XSC2BN W=1 L=0.35}
C {lab_pin.sym} -210 750 0 0 {name=l126 lab=V1P}
C {lab_pin.sym} -90 750 0 1 {name=l127 lab=LC2BN}
C {lab_pin.sym} -150 700 0 0 {name=l128 lab=P2}
C {lab_pin.sym} -130 700 0 1 {name=l129 lab=P2B}
C {lab_pin.sym} -170 700 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} -150 800 0 1 {name=l131 lab=VSS}
C {tgate.sym} 50 750 0 0 {name=XZC2BN W=1 L=0.35}
C {lab_pin.sym} -10 750 0 0 {name=l132 lab=LC2BN}
C {lab_pin.sym} 110 750 0 1 {name=l133 lab=VCM}
C {lab_pin.sym} 50 700 0 0 {name=l134 lab=P1}
C {lab_pin.sym} 70 700 0 1 {name=l135 lab=P1B}
C {lab_pin.sym} 30 700 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 50 800 0 1 {name=l137 lab=VSS}
C {capa.sym} 180 750 0 0 {name=CWLC2BN m=1 value=5f}
C {lab_pin.sym} 180 720 0 0 {name=l138 lab=LC2BN}
C {lab_pin.sym} 180 780 0 0 {name=l139 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 750 0 0 {name=C2BN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l140 lab=RBN}
C {lab_pin.sym} 270 780 0 0 {name=l141 lab=LC2BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 750 0 0 {name=C2BN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 720 0 0 {name=l142 lab=RBN}
C {lab_pin.sym} 340 780 0 0 {name=l143 lab=LC2BN}
