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
C {ipin.sym} -1200 -120 0 0 {name=p8 lab=P2}
C {ipin.sym} -1200 -80 0 0 {name=p9 lab=P2B}
C {ipin.sym} -1200 -40 0 0 {name=p10 lab=Z1}
C {ipin.sym} -1200 0 0 0 {name=p11 lab=Z1B}
C {ipin.sym} -1200 40 0 0 {name=p12 lab=Z2}
C {ipin.sym} -1200 80 0 0 {name=p13 lab=Z2B}
C {ipin.sym} -1200 120 0 0 {name=p14 lab=P1E}
C {ipin.sym} -1200 160 0 0 {name=p15 lab=P2E}
C {iopin.sym} -1200 200 0 0 {name=p16 lab=VDD}
C {iopin.sym} -1200 240 0 0 {name=p17 lab=VSS}
T {sampbank2: integrator 2's C2, double-sampled (sets A and B), bottom-plate sampling.
C2 = 4 units (cap_mim_m3_1 5 x 5 um, each its own instance) per set and side. Right plate to VCM on the
sampling early phase, to the virtual ground on the delivering early phase; left plate to V1 on the
sampling phase, to VCM on the delivering phase. Sign +k2: crossed, V1P -> VGN (OTA2 INN), V1N -> VGP.} -1200 -900 0 0 0.25 0.25 {}
T {Left switches: tgate W 2 (low-Vt, L 0.35; about 4 kohm at ss_n40C_1v70) on 4 units (0.21 pF):
0.85 ns. The left plates sit on VCM through the Z switches while CAL or HOLD is high.
Right switches: one low-Vt nfet W 1 L 0.15 each, on nodes near VCM.
CW*: estimated wire load, 5 fF on each left plate, 10 fF on each right plate.} -1200 500 0 0 0.2 0.2 {}
T {Set A, side P: samples on P1 (P1E opens its right plates first), delivers into VGP on P2 (P2E).} -600 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 0 0 0 {name=MRAP
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l901 lab=RAP}
C {lab_pin.sym} -620 0 0 0 {name=l902 lab=P1E}
C {lab_pin.sym} -580 30 0 1 {name=l903 lab=VCM}
C {lab_pin.sym} -580 0 0 1 {name=l904 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=MGAP
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l905 lab=RAP}
C {lab_pin.sym} -420 0 0 0 {name=l906 lab=P2E}
C {lab_pin.sym} -380 30 0 1 {name=l907 lab=VGP}
C {lab_pin.sym} -380 0 0 1 {name=l908 lab=VSS}
C {capa.sym} -270 0 0 0 {name=CWRAP m=1 value=10f}
C {lab_pin.sym} -270 -30 0 0 {name=l28 lab=RAP}
C {lab_pin.sym} -270 30 0 0 {name=l29 lab=VSS}
C {tgate.sym} -150 0 0 0 {name=XSC2AP W=2 L=0.35}
C {lab_pin.sym} -210 0 0 0 {name=l30 lab=V1N}
C {lab_pin.sym} -90 0 0 1 {name=l31 lab=LC2AP}
C {lab_pin.sym} -150 -50 0 0 {name=l32 lab=P1}
C {lab_pin.sym} -130 -50 0 1 {name=l33 lab=P1B}
C {lab_pin.sym} -170 -50 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -150 50 0 1 {name=l35 lab=VSS}
C {tgate.sym} 50 0 0 0 {name=XZC2AP W=2 L=0.35}
C {lab_pin.sym} -10 0 0 0 {name=l36 lab=LC2AP}
C {lab_pin.sym} 110 0 0 1 {name=l37 lab=VCM}
C {lab_pin.sym} 50 -50 0 0 {name=l38 lab=Z2}
C {lab_pin.sym} 70 -50 0 1 {name=l39 lab=Z2B}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 0 0 0 {name=C2AP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 410 -30 0 0 {name=l951 lab=RAP}
C {lab_pin.sym} 410 30 0 0 {name=l952 lab=LC2AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C2AP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l953 lab=RAP}
C {lab_pin.sym} 480 30 0 0 {name=l954 lab=LC2AP}
T {Set A, side N: samples on P1 (P1E opens its right plates first), delivers into VGN on P2 (P2E).} -600 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 250 0 0 {name=MRAN
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 220 0 1 {name=l909 lab=RAN}
C {lab_pin.sym} -620 250 0 0 {name=l910 lab=P1E}
C {lab_pin.sym} -580 280 0 1 {name=l911 lab=VCM}
C {lab_pin.sym} -580 250 0 1 {name=l912 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 250 0 0 {name=MGAN
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 220 0 1 {name=l913 lab=RAN}
C {lab_pin.sym} -420 250 0 0 {name=l914 lab=P2E}
C {lab_pin.sym} -380 280 0 1 {name=l915 lab=VGN}
C {lab_pin.sym} -380 250 0 1 {name=l916 lab=VSS}
C {capa.sym} -270 250 0 0 {name=CWRAN m=1 value=10f}
C {lab_pin.sym} -270 220 0 0 {name=l60 lab=RAN}
C {lab_pin.sym} -270 280 0 0 {name=l61 lab=VSS}
C {tgate.sym} -150 250 0 0 {name=XSC2AN W=2 L=0.35}
C {lab_pin.sym} -210 250 0 0 {name=l62 lab=V1P}
C {lab_pin.sym} -90 250 0 1 {name=l63 lab=LC2AN}
C {lab_pin.sym} -150 200 0 0 {name=l64 lab=P1}
C {lab_pin.sym} -130 200 0 1 {name=l65 lab=P1B}
C {lab_pin.sym} -170 200 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} -150 300 0 1 {name=l67 lab=VSS}
C {tgate.sym} 50 250 0 0 {name=XZC2AN W=2 L=0.35}
C {lab_pin.sym} -10 250 0 0 {name=l68 lab=LC2AN}
C {lab_pin.sym} 110 250 0 1 {name=l69 lab=VCM}
C {lab_pin.sym} 50 200 0 0 {name=l70 lab=Z2}
C {lab_pin.sym} 70 200 0 1 {name=l71 lab=Z2B}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 250 0 0 {name=C2AN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 410 220 0 0 {name=l955 lab=RAN}
C {lab_pin.sym} 410 280 0 0 {name=l956 lab=LC2AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 250 0 0 {name=C2AN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l957 lab=RAN}
C {lab_pin.sym} 480 280 0 0 {name=l958 lab=LC2AN}
T {Set B, side P: samples on P2 (P2E opens its right plates first), delivers into VGP on P1 (P1E).} -600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 500 0 0 {name=MRBP
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 470 0 1 {name=l917 lab=RBP}
C {lab_pin.sym} -620 500 0 0 {name=l918 lab=P2E}
C {lab_pin.sym} -580 530 0 1 {name=l919 lab=VCM}
C {lab_pin.sym} -580 500 0 1 {name=l920 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 500 0 0 {name=MGBP
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=l921 lab=RBP}
C {lab_pin.sym} -420 500 0 0 {name=l922 lab=P1E}
C {lab_pin.sym} -380 530 0 1 {name=l923 lab=VGP}
C {lab_pin.sym} -380 500 0 1 {name=l924 lab=VSS}
C {capa.sym} -270 500 0 0 {name=CWRBP m=1 value=10f}
C {lab_pin.sym} -270 470 0 0 {name=l92 lab=RBP}
C {lab_pin.sym} -270 530 0 0 {name=l93 lab=VSS}
C {tgate.sym} -150 500 0 0 {name=XSC2BP W=2 L=0.35}
C {lab_pin.sym} -210 500 0 0 {name=l94 lab=V1N}
C {lab_pin.sym} -90 500 0 1 {name=l95 lab=LC2BP}
C {lab_pin.sym} -150 450 0 0 {name=l96 lab=P2}
C {lab_pin.sym} -130 450 0 1 {name=l97 lab=P2B}
C {lab_pin.sym} -170 450 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} -150 550 0 1 {name=l99 lab=VSS}
C {tgate.sym} 50 500 0 0 {name=XZC2BP W=2 L=0.35}
C {lab_pin.sym} -10 500 0 0 {name=l100 lab=LC2BP}
C {lab_pin.sym} 110 500 0 1 {name=l101 lab=VCM}
C {lab_pin.sym} 50 450 0 0 {name=l102 lab=Z1}
C {lab_pin.sym} 70 450 0 1 {name=l103 lab=Z1B}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 500 0 0 {name=C2BP2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 410 470 0 0 {name=l959 lab=RBP}
C {lab_pin.sym} 410 530 0 0 {name=l960 lab=LC2BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 500 0 0 {name=C2BP3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l961 lab=RBP}
C {lab_pin.sym} 480 530 0 0 {name=l962 lab=LC2BP}
T {Set B, side N: samples on P2 (P2E opens its right plates first), delivers into VGN on P1 (P1E).} -600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 750 0 0 {name=MRBN
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 720 0 1 {name=l925 lab=RBN}
C {lab_pin.sym} -620 750 0 0 {name=l926 lab=P2E}
C {lab_pin.sym} -580 780 0 1 {name=l927 lab=VCM}
C {lab_pin.sym} -580 750 0 1 {name=l928 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 750 0 0 {name=MGBN
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 720 0 1 {name=l929 lab=RBN}
C {lab_pin.sym} -420 750 0 0 {name=l930 lab=P1E}
C {lab_pin.sym} -380 780 0 1 {name=l931 lab=VGN}
C {lab_pin.sym} -380 750 0 1 {name=l932 lab=VSS}
C {capa.sym} -270 750 0 0 {name=CWRBN m=1 value=10f}
C {lab_pin.sym} -270 720 0 0 {name=l124 lab=RBN}
C {lab_pin.sym} -270 780 0 0 {name=l125 lab=VSS}
C {tgate.sym} -150 750 0 0 {name=XSC2BN W=2 L=0.35}
C {lab_pin.sym} -210 750 0 0 {name=l126 lab=V1P}
C {lab_pin.sym} -90 750 0 1 {name=l127 lab=LC2BN}
C {lab_pin.sym} -150 700 0 0 {name=l128 lab=P2}
C {lab_pin.sym} -130 700 0 1 {name=l129 lab=P2B}
C {lab_pin.sym} -170 700 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} -150 800 0 1 {name=l131 lab=VSS}
C {tgate.sym} 50 750 0 0 {name=XZC2BN W=2 L=0.35}
C {lab_pin.sym} -10 750 0 0 {name=l132 lab=LC2BN}
C {lab_pin.sym} 110 750 0 1 {name=l133 lab=VCM}
C {lab_pin.sym} 50 700 0 0 {name=l134 lab=Z1}
C {lab_pin.sym} 70 700 0 1 {name=l135 lab=Z1B}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 410 750 0 0 {name=C2BN2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 410 720 0 0 {name=l963 lab=RBN}
C {lab_pin.sym} 410 780 0 0 {name=l964 lab=LC2BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 750 0 0 {name=C2BN3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 720 0 0 {name=l965 lab=RBN}
C {lab_pin.sym} 480 780 0 0 {name=l966 lab=LC2BN}
