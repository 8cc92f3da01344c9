v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -1200 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -1200 -320 0 0 {name=p3 lab=FBP}
C {ipin.sym} -1200 -280 0 0 {name=p4 lab=FBN}
C {ipin.sym} -1200 -240 0 0 {name=p5 lab=V1P}
C {ipin.sym} -1200 -200 0 0 {name=p6 lab=V1N}
C {iopin.sym} -1200 -160 0 0 {name=p7 lab=VGP}
C {iopin.sym} -1200 -120 0 0 {name=p8 lab=VGN}
C {ipin.sym} -1200 -80 0 0 {name=p9 lab=VCM}
C {ipin.sym} -1200 -40 0 0 {name=p10 lab=P1}
C {ipin.sym} -1200 0 0 0 {name=p11 lab=P1B}
C {ipin.sym} -1200 40 0 0 {name=p12 lab=P2}
C {ipin.sym} -1200 80 0 0 {name=p13 lab=P2B}
C {ipin.sym} -1200 120 0 0 {name=p14 lab=Z1}
C {ipin.sym} -1200 160 0 0 {name=p15 lab=Z1B}
C {ipin.sym} -1200 200 0 0 {name=p16 lab=Z2}
C {ipin.sym} -1200 240 0 0 {name=p17 lab=Z2B}
C {ipin.sym} -1200 280 0 0 {name=p18 lab=P1E}
C {ipin.sym} -1200 320 0 0 {name=p19 lab=P2E}
C {iopin.sym} -1200 360 0 0 {name=p20 lab=VDD}
C {iopin.sym} -1200 400 0 0 {name=p21 lab=VSS}
T {sampbank: integrator 1's switched capacitors, double-sampled (sets A and B), bottom-plate sampling.
Per set and side: C1 = 7 units (filter input), C3 = 7 units (V2 feedback, FBP/FBN), CQ = 6 units (damping,
from V1P/V1N); unit = cap_mim_m3_1 5 x 5 um (about 53 fF), each unit its own instance (own mismatch draw).
The three caps of a set and side share one right plate (summing node R), which goes to VCM on the
sampling early phase and to the virtual ground on the delivering early phase; each left plate goes to
its source on the sampling phase and to VCM on the delivering phase.
Signs (charge into VGP raises OUTN: V1 moves by -k X for a cap that sampled X into VGP):
C1 crossed (INN -> VGP, INP -> VGN): +k1 Vin; C3 (FBP -> VGP) and CQ (V1P -> VGP) uncrossed: -k3 V2, -kQ V1.} -1200 -900 0 0 0.25 0.25 {}
T {Left switches: tgate W 3 (low-Vt, L 0.35; 2.7 kohm at ss_n40C_1v70 over VCM +-0.35 V) on 7 units
(0.37 pF): 1.0 ns. The left plates sit on VCM through the Z switches while CAL or HOLD is high.
Right switches: one low-Vt nfet W 2 L 0.15 each. Both right plates stay near VCM, where a short nfet
alone conducts, and its small channel keeps the injection mismatch down; 6.3 kohm at ss -40 C
(1.8 kohm tt) on the 20 units of the summing node (1.06 pF): 6.7 ns, settled in the 45 ns phase.
The bank is drawn (layout/sampbank.tcl): its wiring comes from the extracted layout, so this
schematic carries no estimated wire loads.} -1200 500 0 0 0.2 0.2 {}
T {Set A, side P: samples on P1 (P1E opens its right plates first), delivers into VGP on P2 (P2E).} -600 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 0 0 0 {name=MRAP
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l901 lab=RAP}
C {lab_pin.sym} -620 0 0 0 {name=l902 lab=P1E}
C {lab_pin.sym} -580 30 0 1 {name=l903 lab=VCM}
C {lab_pin.sym} -580 0 0 1 {name=l904 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=MGAP
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l905 lab=RAP}
C {lab_pin.sym} -420 0 0 0 {name=l906 lab=P2E}
C {lab_pin.sym} -380 30 0 1 {name=l907 lab=VGP}
C {lab_pin.sym} -380 0 0 1 {name=l908 lab=VSS}
C {tgate.sym} -150 0 0 0 {name=XSC1AP W=3 L=0.35}
C {lab_pin.sym} -210 0 0 0 {name=l34 lab=INN}
C {lab_pin.sym} -90 0 0 1 {name=l35 lab=LC1AP}
C {lab_pin.sym} -150 -50 0 0 {name=l36 lab=P1}
C {lab_pin.sym} -130 -50 0 1 {name=l37 lab=P1B}
C {lab_pin.sym} -170 -50 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -150 50 0 1 {name=l39 lab=VSS}
C {tgate.sym} 50 0 0 0 {name=XZC1AP W=3 L=0.35}
C {lab_pin.sym} -10 0 0 0 {name=l40 lab=LC1AP}
C {lab_pin.sym} 110 0 0 1 {name=l41 lab=VCM}
C {lab_pin.sym} 50 -50 0 0 {name=l42 lab=Z2}
C {lab_pin.sym} 70 -50 0 1 {name=l43 lab=Z2B}
C {lab_pin.sym} 30 -50 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 50 50 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 0 0 0 {name=C1AP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l48 lab=RAP}
C {lab_pin.sym} 270 30 0 0 {name=l49 lab=LC1AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=C1AP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l50 lab=RAP}
C {lab_pin.sym} 340 30 0 0 {name=l51 lab=LC1AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 0 0 0 {name=C1AP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 410 -30 0 0 {name=l52 lab=RAP}
C {lab_pin.sym} 410 30 0 0 {name=l53 lab=LC1AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C1AP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l54 lab=RAP}
C {lab_pin.sym} 480 30 0 0 {name=l55 lab=LC1AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=C1AP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 -30 0 0 {name=l56 lab=RAP}
C {lab_pin.sym} 550 30 0 0 {name=l57 lab=LC1AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 0 0 0 {name=C1AP5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l58 lab=RAP}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=LC1AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 0 0 0 {name=C1AP6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 690 -30 0 0 {name=l60 lab=RAP}
C {lab_pin.sym} 690 30 0 0 {name=l61 lab=LC1AP}
C {tgate.sym} 840 0 0 0 {name=XSC3AP W=3 L=0.35}
C {lab_pin.sym} 780 0 0 0 {name=l62 lab=FBP}
C {lab_pin.sym} 900 0 0 1 {name=l63 lab=LC3AP}
C {lab_pin.sym} 840 -50 0 0 {name=l64 lab=P1}
C {lab_pin.sym} 860 -50 0 1 {name=l65 lab=P1B}
C {lab_pin.sym} 820 -50 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 840 50 0 1 {name=l67 lab=VSS}
C {tgate.sym} 1040 0 0 0 {name=XZC3AP W=3 L=0.35}
C {lab_pin.sym} 980 0 0 0 {name=l68 lab=LC3AP}
C {lab_pin.sym} 1100 0 0 1 {name=l69 lab=VCM}
C {lab_pin.sym} 1040 -50 0 0 {name=l70 lab=Z2}
C {lab_pin.sym} 1060 -50 0 1 {name=l71 lab=Z2B}
C {lab_pin.sym} 1020 -50 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1040 50 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=C3AP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l76 lab=RAP}
C {lab_pin.sym} 1260 30 0 0 {name=l77 lab=LC3AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 0 0 0 {name=C3AP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1330 -30 0 0 {name=l78 lab=RAP}
C {lab_pin.sym} 1330 30 0 0 {name=l79 lab=LC3AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C3AP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l80 lab=RAP}
C {lab_pin.sym} 1400 30 0 0 {name=l81 lab=LC3AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 0 0 0 {name=C3AP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 0 {name=l82 lab=RAP}
C {lab_pin.sym} 1470 30 0 0 {name=l83 lab=LC3AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 0 0 0 {name=C3AP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l84 lab=RAP}
C {lab_pin.sym} 1540 30 0 0 {name=l85 lab=LC3AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1610 0 0 0 {name=C3AP5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1610 -30 0 0 {name=l86 lab=RAP}
C {lab_pin.sym} 1610 30 0 0 {name=l87 lab=LC3AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=C3AP6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l88 lab=RAP}
C {lab_pin.sym} 1680 30 0 0 {name=l89 lab=LC3AP}
C {tgate.sym} 1830 0 0 0 {name=XSCQAP W=3 L=0.35}
C {lab_pin.sym} 1770 0 0 0 {name=l90 lab=V1P}
C {lab_pin.sym} 1890 0 0 1 {name=l91 lab=LCQAP}
C {lab_pin.sym} 1830 -50 0 0 {name=l92 lab=P1}
C {lab_pin.sym} 1850 -50 0 1 {name=l93 lab=P1B}
C {lab_pin.sym} 1810 -50 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1830 50 0 1 {name=l95 lab=VSS}
C {tgate.sym} 2030 0 0 0 {name=XZCQAP W=3 L=0.35}
C {lab_pin.sym} 1970 0 0 0 {name=l96 lab=LCQAP}
C {lab_pin.sym} 2090 0 0 1 {name=l97 lab=VCM}
C {lab_pin.sym} 2030 -50 0 0 {name=l98 lab=Z2}
C {lab_pin.sym} 2050 -50 0 1 {name=l99 lab=Z2B}
C {lab_pin.sym} 2010 -50 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 2030 50 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 0 0 0 {name=CQAP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 -30 0 0 {name=l104 lab=RAP}
C {lab_pin.sym} 2250 30 0 0 {name=l105 lab=LCQAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 0 0 0 {name=CQAP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l106 lab=RAP}
C {lab_pin.sym} 2320 30 0 0 {name=l107 lab=LCQAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2390 0 0 0 {name=CQAP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2390 -30 0 0 {name=l108 lab=RAP}
C {lab_pin.sym} 2390 30 0 0 {name=l109 lab=LCQAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 0 0 0 {name=CQAP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 0 {name=l110 lab=RAP}
C {lab_pin.sym} 2460 30 0 0 {name=l111 lab=LCQAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2530 0 0 0 {name=CQAP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2530 -30 0 0 {name=l112 lab=RAP}
C {lab_pin.sym} 2530 30 0 0 {name=l113 lab=LCQAP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CQAP5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l114 lab=RAP}
C {lab_pin.sym} 2600 30 0 0 {name=l115 lab=LCQAP}
T {Set A, side N: samples on P1 (P1E opens its right plates first), delivers into VGN on P2 (P2E).} -600 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 250 0 0 {name=MRAN
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 220 0 1 {name=l909 lab=RAN}
C {lab_pin.sym} -620 250 0 0 {name=l910 lab=P1E}
C {lab_pin.sym} -580 280 0 1 {name=l911 lab=VCM}
C {lab_pin.sym} -580 250 0 1 {name=l912 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 250 0 0 {name=MGAN
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 220 0 1 {name=l913 lab=RAN}
C {lab_pin.sym} -420 250 0 0 {name=l914 lab=P2E}
C {lab_pin.sym} -380 280 0 1 {name=l915 lab=VGN}
C {lab_pin.sym} -380 250 0 1 {name=l916 lab=VSS}
C {tgate.sym} -150 250 0 0 {name=XSC1AN W=3 L=0.35}
C {lab_pin.sym} -210 250 0 0 {name=l130 lab=INP}
C {lab_pin.sym} -90 250 0 1 {name=l131 lab=LC1AN}
C {lab_pin.sym} -150 200 0 0 {name=l132 lab=P1}
C {lab_pin.sym} -130 200 0 1 {name=l133 lab=P1B}
C {lab_pin.sym} -170 200 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} -150 300 0 1 {name=l135 lab=VSS}
C {tgate.sym} 50 250 0 0 {name=XZC1AN W=3 L=0.35}
C {lab_pin.sym} -10 250 0 0 {name=l136 lab=LC1AN}
C {lab_pin.sym} 110 250 0 1 {name=l137 lab=VCM}
C {lab_pin.sym} 50 200 0 0 {name=l138 lab=Z2}
C {lab_pin.sym} 70 200 0 1 {name=l139 lab=Z2B}
C {lab_pin.sym} 30 200 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 50 300 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 250 0 0 {name=C1AN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 270 220 0 0 {name=l144 lab=RAN}
C {lab_pin.sym} 270 280 0 0 {name=l145 lab=LC1AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 250 0 0 {name=C1AN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 220 0 0 {name=l146 lab=RAN}
C {lab_pin.sym} 340 280 0 0 {name=l147 lab=LC1AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 250 0 0 {name=C1AN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 410 220 0 0 {name=l148 lab=RAN}
C {lab_pin.sym} 410 280 0 0 {name=l149 lab=LC1AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 250 0 0 {name=C1AN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l150 lab=RAN}
C {lab_pin.sym} 480 280 0 0 {name=l151 lab=LC1AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 250 0 0 {name=C1AN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 220 0 0 {name=l152 lab=RAN}
C {lab_pin.sym} 550 280 0 0 {name=l153 lab=LC1AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 250 0 0 {name=C1AN5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l154 lab=RAN}
C {lab_pin.sym} 620 280 0 0 {name=l155 lab=LC1AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 250 0 0 {name=C1AN6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 690 220 0 0 {name=l156 lab=RAN}
C {lab_pin.sym} 690 280 0 0 {name=l157 lab=LC1AN}
C {tgate.sym} 840 250 0 0 {name=XSC3AN W=3 L=0.35}
C {lab_pin.sym} 780 250 0 0 {name=l158 lab=FBN}
C {lab_pin.sym} 900 250 0 1 {name=l159 lab=LC3AN}
C {lab_pin.sym} 840 200 0 0 {name=l160 lab=P1}
C {lab_pin.sym} 860 200 0 1 {name=l161 lab=P1B}
C {lab_pin.sym} 820 200 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 840 300 0 1 {name=l163 lab=VSS}
C {tgate.sym} 1040 250 0 0 {name=XZC3AN W=3 L=0.35}
C {lab_pin.sym} 980 250 0 0 {name=l164 lab=LC3AN}
C {lab_pin.sym} 1100 250 0 1 {name=l165 lab=VCM}
C {lab_pin.sym} 1040 200 0 0 {name=l166 lab=Z2}
C {lab_pin.sym} 1060 200 0 1 {name=l167 lab=Z2B}
C {lab_pin.sym} 1020 200 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 1040 300 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 250 0 0 {name=C3AN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 220 0 0 {name=l172 lab=RAN}
C {lab_pin.sym} 1260 280 0 0 {name=l173 lab=LC3AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 250 0 0 {name=C3AN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1330 220 0 0 {name=l174 lab=RAN}
C {lab_pin.sym} 1330 280 0 0 {name=l175 lab=LC3AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 250 0 0 {name=C3AN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 220 0 0 {name=l176 lab=RAN}
C {lab_pin.sym} 1400 280 0 0 {name=l177 lab=LC3AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 250 0 0 {name=C3AN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1470 220 0 0 {name=l178 lab=RAN}
C {lab_pin.sym} 1470 280 0 0 {name=l179 lab=LC3AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 250 0 0 {name=C3AN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 220 0 0 {name=l180 lab=RAN}
C {lab_pin.sym} 1540 280 0 0 {name=l181 lab=LC3AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1610 250 0 0 {name=C3AN5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1610 220 0 0 {name=l182 lab=RAN}
C {lab_pin.sym} 1610 280 0 0 {name=l183 lab=LC3AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 250 0 0 {name=C3AN6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 220 0 0 {name=l184 lab=RAN}
C {lab_pin.sym} 1680 280 0 0 {name=l185 lab=LC3AN}
C {tgate.sym} 1830 250 0 0 {name=XSCQAN W=3 L=0.35}
C {lab_pin.sym} 1770 250 0 0 {name=l186 lab=V1N}
C {lab_pin.sym} 1890 250 0 1 {name=l187 lab=LCQAN}
C {lab_pin.sym} 1830 200 0 0 {name=l188 lab=P1}
C {lab_pin.sym} 1850 200 0 1 {name=l189 lab=P1B}
C {lab_pin.sym} 1810 200 0 0 {name=l190 lab=VDD}
C {lab_pin.sym} 1830 300 0 1 {name=l191 lab=VSS}
C {tgate.sym} 2030 250 0 0 {name=XZCQAN W=3 L=0.35}
C {lab_pin.sym} 1970 250 0 0 {name=l192 lab=LCQAN}
C {lab_pin.sym} 2090 250 0 1 {name=l193 lab=VCM}
C {lab_pin.sym} 2030 200 0 0 {name=l194 lab=Z2}
C {lab_pin.sym} 2050 200 0 1 {name=l195 lab=Z2B}
C {lab_pin.sym} 2010 200 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 2030 300 0 1 {name=l197 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 250 0 0 {name=CQAN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 220 0 0 {name=l200 lab=RAN}
C {lab_pin.sym} 2250 280 0 0 {name=l201 lab=LCQAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 250 0 0 {name=CQAN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 220 0 0 {name=l202 lab=RAN}
C {lab_pin.sym} 2320 280 0 0 {name=l203 lab=LCQAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2390 250 0 0 {name=CQAN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2390 220 0 0 {name=l204 lab=RAN}
C {lab_pin.sym} 2390 280 0 0 {name=l205 lab=LCQAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 250 0 0 {name=CQAN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2460 220 0 0 {name=l206 lab=RAN}
C {lab_pin.sym} 2460 280 0 0 {name=l207 lab=LCQAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2530 250 0 0 {name=CQAN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2530 220 0 0 {name=l208 lab=RAN}
C {lab_pin.sym} 2530 280 0 0 {name=l209 lab=LCQAN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 250 0 0 {name=CQAN5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 220 0 0 {name=l210 lab=RAN}
C {lab_pin.sym} 2600 280 0 0 {name=l211 lab=LCQAN}
T {Set B, side P: samples on P2 (P2E opens its right plates first), delivers into VGP on P1 (P1E).} -600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 500 0 0 {name=MRBP
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 470 0 1 {name=l917 lab=RBP}
C {lab_pin.sym} -620 500 0 0 {name=l918 lab=P2E}
C {lab_pin.sym} -580 530 0 1 {name=l919 lab=VCM}
C {lab_pin.sym} -580 500 0 1 {name=l920 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 500 0 0 {name=MGBP
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=l921 lab=RBP}
C {lab_pin.sym} -420 500 0 0 {name=l922 lab=P1E}
C {lab_pin.sym} -380 530 0 1 {name=l923 lab=VGP}
C {lab_pin.sym} -380 500 0 1 {name=l924 lab=VSS}
C {tgate.sym} -150 500 0 0 {name=XSC1BP W=3 L=0.35}
C {lab_pin.sym} -210 500 0 0 {name=l226 lab=INN}
C {lab_pin.sym} -90 500 0 1 {name=l227 lab=LC1BP}
C {lab_pin.sym} -150 450 0 0 {name=l228 lab=P2}
C {lab_pin.sym} -130 450 0 1 {name=l229 lab=P2B}
C {lab_pin.sym} -170 450 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} -150 550 0 1 {name=l231 lab=VSS}
C {tgate.sym} 50 500 0 0 {name=XZC1BP W=3 L=0.35}
C {lab_pin.sym} -10 500 0 0 {name=l232 lab=LC1BP}
C {lab_pin.sym} 110 500 0 1 {name=l233 lab=VCM}
C {lab_pin.sym} 50 450 0 0 {name=l234 lab=Z1}
C {lab_pin.sym} 70 450 0 1 {name=l235 lab=Z1B}
C {lab_pin.sym} 30 450 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 50 550 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 500 0 0 {name=C1BP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l240 lab=RBP}
C {lab_pin.sym} 270 530 0 0 {name=l241 lab=LC1BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 500 0 0 {name=C1BP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 470 0 0 {name=l242 lab=RBP}
C {lab_pin.sym} 340 530 0 0 {name=l243 lab=LC1BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 500 0 0 {name=C1BP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 410 470 0 0 {name=l244 lab=RBP}
C {lab_pin.sym} 410 530 0 0 {name=l245 lab=LC1BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 500 0 0 {name=C1BP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l246 lab=RBP}
C {lab_pin.sym} 480 530 0 0 {name=l247 lab=LC1BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 500 0 0 {name=C1BP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 470 0 0 {name=l248 lab=RBP}
C {lab_pin.sym} 550 530 0 0 {name=l249 lab=LC1BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 500 0 0 {name=C1BP5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l250 lab=RBP}
C {lab_pin.sym} 620 530 0 0 {name=l251 lab=LC1BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 500 0 0 {name=C1BP6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 690 470 0 0 {name=l252 lab=RBP}
C {lab_pin.sym} 690 530 0 0 {name=l253 lab=LC1BP}
C {tgate.sym} 840 500 0 0 {name=XSC3BP W=3 L=0.35}
C {lab_pin.sym} 780 500 0 0 {name=l254 lab=FBP}
C {lab_pin.sym} 900 500 0 1 {name=l255 lab=LC3BP}
C {lab_pin.sym} 840 450 0 0 {name=l256 lab=P2}
C {lab_pin.sym} 860 450 0 1 {name=l257 lab=P2B}
C {lab_pin.sym} 820 450 0 0 {name=l258 lab=VDD}
C {lab_pin.sym} 840 550 0 1 {name=l259 lab=VSS}
C {tgate.sym} 1040 500 0 0 {name=XZC3BP W=3 L=0.35}
C {lab_pin.sym} 980 500 0 0 {name=l260 lab=LC3BP}
C {lab_pin.sym} 1100 500 0 1 {name=l261 lab=VCM}
C {lab_pin.sym} 1040 450 0 0 {name=l262 lab=Z1}
C {lab_pin.sym} 1060 450 0 1 {name=l263 lab=Z1B}
C {lab_pin.sym} 1020 450 0 0 {name=l264 lab=VDD}
C {lab_pin.sym} 1040 550 0 1 {name=l265 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 500 0 0 {name=C3BP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 470 0 0 {name=l268 lab=RBP}
C {lab_pin.sym} 1260 530 0 0 {name=l269 lab=LC3BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 500 0 0 {name=C3BP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1330 470 0 0 {name=l270 lab=RBP}
C {lab_pin.sym} 1330 530 0 0 {name=l271 lab=LC3BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 500 0 0 {name=C3BP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l272 lab=RBP}
C {lab_pin.sym} 1400 530 0 0 {name=l273 lab=LC3BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 500 0 0 {name=C3BP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1470 470 0 0 {name=l274 lab=RBP}
C {lab_pin.sym} 1470 530 0 0 {name=l275 lab=LC3BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 500 0 0 {name=C3BP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 470 0 0 {name=l276 lab=RBP}
C {lab_pin.sym} 1540 530 0 0 {name=l277 lab=LC3BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1610 500 0 0 {name=C3BP5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1610 470 0 0 {name=l278 lab=RBP}
C {lab_pin.sym} 1610 530 0 0 {name=l279 lab=LC3BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 500 0 0 {name=C3BP6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 470 0 0 {name=l280 lab=RBP}
C {lab_pin.sym} 1680 530 0 0 {name=l281 lab=LC3BP}
C {tgate.sym} 1830 500 0 0 {name=XSCQBP W=3 L=0.35}
C {lab_pin.sym} 1770 500 0 0 {name=l282 lab=V1P}
C {lab_pin.sym} 1890 500 0 1 {name=l283 lab=LCQBP}
C {lab_pin.sym} 1830 450 0 0 {name=l284 lab=P2}
C {lab_pin.sym} 1850 450 0 1 {name=l285 lab=P2B}
C {lab_pin.sym} 1810 450 0 0 {name=l286 lab=VDD}
C {lab_pin.sym} 1830 550 0 1 {name=l287 lab=VSS}
C {tgate.sym} 2030 500 0 0 {name=XZCQBP W=3 L=0.35}
C {lab_pin.sym} 1970 500 0 0 {name=l288 lab=LCQBP}
C {lab_pin.sym} 2090 500 0 1 {name=l289 lab=VCM}
C {lab_pin.sym} 2030 450 0 0 {name=l290 lab=Z1}
C {lab_pin.sym} 2050 450 0 1 {name=l291 lab=Z1B}
C {lab_pin.sym} 2010 450 0 0 {name=l292 lab=VDD}
C {lab_pin.sym} 2030 550 0 1 {name=l293 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 500 0 0 {name=CQBP0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 470 0 0 {name=l296 lab=RBP}
C {lab_pin.sym} 2250 530 0 0 {name=l297 lab=LCQBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 500 0 0 {name=CQBP1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=l298 lab=RBP}
C {lab_pin.sym} 2320 530 0 0 {name=l299 lab=LCQBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2390 500 0 0 {name=CQBP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2390 470 0 0 {name=l300 lab=RBP}
C {lab_pin.sym} 2390 530 0 0 {name=l301 lab=LCQBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 500 0 0 {name=CQBP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2460 470 0 0 {name=l302 lab=RBP}
C {lab_pin.sym} 2460 530 0 0 {name=l303 lab=LCQBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2530 500 0 0 {name=CQBP4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2530 470 0 0 {name=l304 lab=RBP}
C {lab_pin.sym} 2530 530 0 0 {name=l305 lab=LCQBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 500 0 0 {name=CQBP5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 470 0 0 {name=l306 lab=RBP}
C {lab_pin.sym} 2600 530 0 0 {name=l307 lab=LCQBP}
T {Set B, side N: samples on P2 (P2E opens its right plates first), delivers into VGN on P1 (P1E).} -600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 750 0 0 {name=MRBN
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 720 0 1 {name=l925 lab=RBN}
C {lab_pin.sym} -620 750 0 0 {name=l926 lab=P2E}
C {lab_pin.sym} -580 780 0 1 {name=l927 lab=VCM}
C {lab_pin.sym} -580 750 0 1 {name=l928 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 750 0 0 {name=MGBN
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 720 0 1 {name=l929 lab=RBN}
C {lab_pin.sym} -420 750 0 0 {name=l930 lab=P1E}
C {lab_pin.sym} -380 780 0 1 {name=l931 lab=VGN}
C {lab_pin.sym} -380 750 0 1 {name=l932 lab=VSS}
C {tgate.sym} -150 750 0 0 {name=XSC1BN W=3 L=0.35}
C {lab_pin.sym} -210 750 0 0 {name=l322 lab=INP}
C {lab_pin.sym} -90 750 0 1 {name=l323 lab=LC1BN}
C {lab_pin.sym} -150 700 0 0 {name=l324 lab=P2}
C {lab_pin.sym} -130 700 0 1 {name=l325 lab=P2B}
C {lab_pin.sym} -170 700 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} -150 800 0 1 {name=l327 lab=VSS}
C {tgate.sym} 50 750 0 0 {name=XZC1BN W=3 L=0.35}
C {lab_pin.sym} -10 750 0 0 {name=l328 lab=LC1BN}
C {lab_pin.sym} 110 750 0 1 {name=l329 lab=VCM}
C {lab_pin.sym} 50 700 0 0 {name=l330 lab=Z1}
C {lab_pin.sym} 70 700 0 1 {name=l331 lab=Z1B}
C {lab_pin.sym} 30 700 0 0 {name=l332 lab=VDD}
C {lab_pin.sym} 50 800 0 1 {name=l333 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 270 750 0 0 {name=C1BN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 270 720 0 0 {name=l336 lab=RBN}
C {lab_pin.sym} 270 780 0 0 {name=l337 lab=LC1BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 750 0 0 {name=C1BN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 720 0 0 {name=l338 lab=RBN}
C {lab_pin.sym} 340 780 0 0 {name=l339 lab=LC1BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 750 0 0 {name=C1BN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 410 720 0 0 {name=l340 lab=RBN}
C {lab_pin.sym} 410 780 0 0 {name=l341 lab=LC1BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 750 0 0 {name=C1BN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 720 0 0 {name=l342 lab=RBN}
C {lab_pin.sym} 480 780 0 0 {name=l343 lab=LC1BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 750 0 0 {name=C1BN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 720 0 0 {name=l344 lab=RBN}
C {lab_pin.sym} 550 780 0 0 {name=l345 lab=LC1BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 750 0 0 {name=C1BN5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l346 lab=RBN}
C {lab_pin.sym} 620 780 0 0 {name=l347 lab=LC1BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 690 750 0 0 {name=C1BN6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 690 720 0 0 {name=l348 lab=RBN}
C {lab_pin.sym} 690 780 0 0 {name=l349 lab=LC1BN}
C {tgate.sym} 840 750 0 0 {name=XSC3BN W=3 L=0.35}
C {lab_pin.sym} 780 750 0 0 {name=l350 lab=FBN}
C {lab_pin.sym} 900 750 0 1 {name=l351 lab=LC3BN}
C {lab_pin.sym} 840 700 0 0 {name=l352 lab=P2}
C {lab_pin.sym} 860 700 0 1 {name=l353 lab=P2B}
C {lab_pin.sym} 820 700 0 0 {name=l354 lab=VDD}
C {lab_pin.sym} 840 800 0 1 {name=l355 lab=VSS}
C {tgate.sym} 1040 750 0 0 {name=XZC3BN W=3 L=0.35}
C {lab_pin.sym} 980 750 0 0 {name=l356 lab=LC3BN}
C {lab_pin.sym} 1100 750 0 1 {name=l357 lab=VCM}
C {lab_pin.sym} 1040 700 0 0 {name=l358 lab=Z1}
C {lab_pin.sym} 1060 700 0 1 {name=l359 lab=Z1B}
C {lab_pin.sym} 1020 700 0 0 {name=l360 lab=VDD}
C {lab_pin.sym} 1040 800 0 1 {name=l361 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 750 0 0 {name=C3BN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l364 lab=RBN}
C {lab_pin.sym} 1260 780 0 0 {name=l365 lab=LC3BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1330 750 0 0 {name=C3BN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1330 720 0 0 {name=l366 lab=RBN}
C {lab_pin.sym} 1330 780 0 0 {name=l367 lab=LC3BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 750 0 0 {name=C3BN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 720 0 0 {name=l368 lab=RBN}
C {lab_pin.sym} 1400 780 0 0 {name=l369 lab=LC3BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 750 0 0 {name=C3BN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1470 720 0 0 {name=l370 lab=RBN}
C {lab_pin.sym} 1470 780 0 0 {name=l371 lab=LC3BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 750 0 0 {name=C3BN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 720 0 0 {name=l372 lab=RBN}
C {lab_pin.sym} 1540 780 0 0 {name=l373 lab=LC3BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1610 750 0 0 {name=C3BN5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1610 720 0 0 {name=l374 lab=RBN}
C {lab_pin.sym} 1610 780 0 0 {name=l375 lab=LC3BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 750 0 0 {name=C3BN6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 720 0 0 {name=l376 lab=RBN}
C {lab_pin.sym} 1680 780 0 0 {name=l377 lab=LC3BN}
C {tgate.sym} 1830 750 0 0 {name=XSCQBN W=3 L=0.35}
C {lab_pin.sym} 1770 750 0 0 {name=l378 lab=V1N}
C {lab_pin.sym} 1890 750 0 1 {name=l379 lab=LCQBN}
C {lab_pin.sym} 1830 700 0 0 {name=l380 lab=P2}
C {lab_pin.sym} 1850 700 0 1 {name=l381 lab=P2B}
C {lab_pin.sym} 1810 700 0 0 {name=l382 lab=VDD}
C {lab_pin.sym} 1830 800 0 1 {name=l383 lab=VSS}
C {tgate.sym} 2030 750 0 0 {name=XZCQBN W=3 L=0.35}
C {lab_pin.sym} 1970 750 0 0 {name=l384 lab=LCQBN}
C {lab_pin.sym} 2090 750 0 1 {name=l385 lab=VCM}
C {lab_pin.sym} 2030 700 0 0 {name=l386 lab=Z1}
C {lab_pin.sym} 2050 700 0 1 {name=l387 lab=Z1B}
C {lab_pin.sym} 2010 700 0 0 {name=l388 lab=VDD}
C {lab_pin.sym} 2030 800 0 1 {name=l389 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 750 0 0 {name=CQBN0 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 720 0 0 {name=l392 lab=RBN}
C {lab_pin.sym} 2250 780 0 0 {name=l393 lab=LCQBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 750 0 0 {name=CQBN1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 720 0 0 {name=l394 lab=RBN}
C {lab_pin.sym} 2320 780 0 0 {name=l395 lab=LCQBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2390 750 0 0 {name=CQBN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2390 720 0 0 {name=l396 lab=RBN}
C {lab_pin.sym} 2390 780 0 0 {name=l397 lab=LCQBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 750 0 0 {name=CQBN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2460 720 0 0 {name=l398 lab=RBN}
C {lab_pin.sym} 2460 780 0 0 {name=l399 lab=LCQBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2530 750 0 0 {name=CQBN4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2530 720 0 0 {name=l400 lab=RBN}
C {lab_pin.sym} 2530 780 0 0 {name=l401 lab=LCQBN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 750 0 0 {name=CQBN5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 720 0 0 {name=l402 lab=RBN}
C {lab_pin.sym} 2600 780 0 0 {name=l403 lab=LCQBN}
