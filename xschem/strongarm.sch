v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm: StrongARM latch + buffered NOR SR latch, comparator of the offset-trim loop.
CLK high = evaluate, CLK low = reset (LP LN DP DN precharged to VDD, tail off: no static current);
MB1/MB2 buffer LN/LP into a NOR SR latch that holds the last decision while CLK is low. OUTP = 1, OUTN = 0 when INP > INN at the strobe.
CLK enters through MC1 (-> CKB) and MC2 (-> CK, the strobe sized to drive the tail and four reset gates).
INP side: MI1 pulls DP, then LN, down first when INP > INN; LN low drives SN high, which clears OUTN and sets OUTP.
Junctions: AD/AS = W x 0.29 um (one finger, minimum contacted diffusion).} -900 -700 0 0 0.25 0.25 {}
C {iopin.sym} -850 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -850 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -850 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -850 -300 0 0 {name=p4 lab=INN}
C {ipin.sym} -850 -260 0 0 {name=p5 lab=CLK}
C {opin.sym} -850 -220 0 0 {name=p6 lab=OUTP}
C {opin.sym} -850 -180 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MC1P
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -580 -270 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -150 0 0 {name=MC1N
W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -180 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} -620 -150 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -580 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -580 -150 0 1 {name=l8 lab=VSS}
T {MC1: input inverter of the CLK logic strobe;
minimum size, one gate load on CLK.} -720 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MC2P
W=4 L=0.15 nf=1 mult=1
ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} -380 -270 0 1 {name=l11 lab=CK}
C {lab_pin.sym} -380 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=MC2N
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l13 lab=CK}
C {lab_pin.sym} -420 -150 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} -380 -120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 -150 0 1 {name=l16 lab=VSS}
T {MC2: strobe buffer, fan-out ~4 over MC1; drives the tail
and four reset pfets: CK edge ~0.1 ns.} -520 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MT
W=1 L=0.5 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 220 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l20 lab=VSS}
T {MT tail switch W=1 L=0.5: a weak tail lengthens the integration
phase (more pair gain before the latch fires, smaller latch offset)
at 2-8 ns per decision; off while CK is low (no static current).} 260 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 150 0 0 {name=MI1
W=10 L=2 nf=1 mult=1
ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'"
nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 120 0 1 {name=l21 lab=DP}
C {lab_pin.sym} 80 150 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 120 180 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 120 150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=MI2
W=10 L=2 nf=1 mult=1
ad="'10*0.29'" as="'10*0.29'" pd="'2*(10+0.29)'" ps="'2*(10+0.29)'"
nrd="'0.29/10'" nrs="'0.29/10'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l25 lab=DN}
C {lab_pin.sym} 280 150 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 320 180 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 320 150 0 1 {name=l28 lab=VSS}
T {MI1/MI2 input pair, low-Vt: the standard nfet is in deep subthreshold at
CM 0.6 V at ss cold (68 ns decisions). W=10 L=2: the pair sets the
offset, sigma^2 ~ (97 mV^2 um^2)/WL + (0.8 mV)^2 from the sweep, so 20 um^2
gives ~2.4 mV (< 3 mV); gate area ~170 fF, Cgd overlap ~3 fF (kickback).} 380 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=ML1
W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l29 lab=LN}
C {lab_pin.sym} 80 0 0 0 {name=l30 lab=LP}
C {lab_pin.sym} 120 30 0 1 {name=l31 lab=DP}
C {lab_pin.sym} 120 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=ML2
W=2 L=0.3 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l33 lab=LP}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=LN}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=DN}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=VSS}
T {ML1/ML2 nfet latch pair W=2 L=0.3: twice minimum L for matching;
their offset, divided by the pair's integration gain, is < 1 mV
at the input (sizes 1/0.15 to 4/1 gave the same sigma).} 380 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=MP1
W=4 L=0.3 nf=1 mult=1
ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 80 -150 0 0 {name=l38 lab=LP}
C {lab_pin.sym} 120 -120 0 1 {name=l39 lab=LN}
C {lab_pin.sym} 120 -150 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MP2
W=4 L=0.3 nf=1 mult=1
ad="'4*0.29'" as="'4*0.29'" pd="'2*(4+0.29)'" ps="'2*(4+0.29)'"
nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l42 lab=LN}
C {lab_pin.sym} 320 -120 0 1 {name=l43 lab=LP}
C {lab_pin.sym} 320 -150 0 1 {name=l44 lab=VDD}
T {MP1/MP2 pfet latch pair W=4 L=0.3: twice the nfet width (holes ~1/2);
restores the high side to VDD, full swing for the SR latch.} 380 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MR1
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -120 -150 0 0 {name=l46 lab=CK}
C {lab_pin.sym} -80 -120 0 1 {name=l47 lab=LN}
C {lab_pin.sym} -80 -150 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MR2
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 520 -120 0 1 {name=l51 lab=LP}
C {lab_pin.sym} 520 -150 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 50 0 0 {name=MR3
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 20 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -120 50 0 0 {name=l54 lab=CK}
C {lab_pin.sym} -80 80 0 1 {name=l55 lab=DP}
C {lab_pin.sym} -80 50 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 50 0 0 {name=MR4
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 20 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 480 50 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 520 80 0 1 {name=l59 lab=DN}
C {lab_pin.sym} 520 50 0 1 {name=l60 lab=VDD}
T {MR1-MR4 reset pfets: W=1 precharge LN LP DP DN
to VDD in well under the 100 ns low phase; resetting
DP/DN too leaves no memory of the last decision.} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -350 0 0 {name=MB1P
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -380 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 630 -350 0 0 {name=l62 lab=LN}
C {lab_pin.sym} 670 -320 0 1 {name=l63 lab=SN}
C {lab_pin.sym} 670 -350 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -200 0 0 {name=MB1N
W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -230 0 1 {name=l65 lab=SN}
C {lab_pin.sym} 630 -200 0 0 {name=l66 lab=LN}
C {lab_pin.sym} 670 -170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 670 -200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 100 0 0 {name=MB2P
W=1 L=0.15 nf=1 mult=1
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'"
nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 70 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 630 100 0 0 {name=l70 lab=LP}
C {lab_pin.sym} 670 130 0 1 {name=l71 lab=SP}
C {lab_pin.sym} 670 100 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 250 0 0 {name=MB2N
W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 220 0 1 {name=l73 lab=SP}
C {lab_pin.sym} 630 250 0 0 {name=l74 lab=LP}
C {lab_pin.sym} 670 280 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 670 250 0 1 {name=l76 lab=VSS}
T {MB1/MB2: buffers between the latch nodes and the SR latch. A NAND input
loaded LN/LP by a state-dependent channel cap (hysteresis worth >5 mV);
an inverter loads both alike whatever the held state. Minimum size.} 560 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -400 0 0 {name=MS1PA
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -430 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 830 -400 0 0 {name=l78 lab=SN}
C {lab_pin.sym} 870 -370 0 1 {name=l79 lab=NS1}
C {lab_pin.sym} 870 -400 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 850 -280 0 0 {name=MS1PB
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -310 0 1 {name=l81 lab=NS1}
C {lab_pin.sym} 830 -280 0 0 {name=l82 lab=OUTP}
C {lab_pin.sym} 870 -250 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 870 -280 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 -150 0 0 {name=MS1NA
W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -180 0 1 {name=l85 lab=OUTN}
C {lab_pin.sym} 830 -150 0 0 {name=l86 lab=SN}
C {lab_pin.sym} 870 -120 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 870 -150 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MS1NB
W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l89 lab=OUTN}
C {lab_pin.sym} 980 -150 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 1020 -120 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MS2PA
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l94 lab=SP}
C {lab_pin.sym} 1220 -370 0 1 {name=l95 lab=NS2}
C {lab_pin.sym} 1220 -400 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MS2PB
W=2 L=0.15 nf=1 mult=1
ad="'2*0.29'" as="'2*0.29'" pd="'2*(2+0.29)'" ps="'2*(2+0.29)'"
nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l97 lab=NS2}
C {lab_pin.sym} 1180 -280 0 0 {name=l98 lab=OUTN}
C {lab_pin.sym} 1220 -250 0 1 {name=l99 lab=OUTP}
C {lab_pin.sym} 1220 -280 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MS2NA
W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l101 lab=OUTP}
C {lab_pin.sym} 1180 -150 0 0 {name=l102 lab=SP}
C {lab_pin.sym} 1220 -120 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -150 0 0 {name=MS2NB
W=0.5 L=0.15 nf=1 mult=1
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'"
nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -180 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 1330 -150 0 0 {name=l106 lab=OUTN}
C {lab_pin.sym} 1370 -120 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1370 -150 0 1 {name=l108 lab=VSS}
T {MS: NOR SR latch (set SP, reset SN; both low during reset = hold). Series
pfets W=2 to match the single W=0.5 nfet pull-down (< 1 ns into 5 fF).} 850 -520 0 0 0.2 0.2 {}
C {capa.sym} 700 200 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 700 170 0 1 {name=l109 lab=LN}
C {lab_pin.sym} 700 230 0 1 {name=l110 lab=VSS}
C {capa.sym} 760 200 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 760 170 0 1 {name=l111 lab=LP}
C {lab_pin.sym} 760 230 0 1 {name=l112 lab=VSS}
C {capa.sym} 820 300 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 820 270 0 1 {name=l113 lab=DP}
C {lab_pin.sym} 820 330 0 1 {name=l114 lab=VSS}
C {capa.sym} 880 300 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 880 270 0 1 {name=l115 lab=DN}
C {lab_pin.sym} 880 330 0 1 {name=l116 lab=VSS}
C {capa.sym} 940 200 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 940 170 0 1 {name=l117 lab=CK}
C {lab_pin.sym} 940 230 0 1 {name=l118 lab=VSS}
C {capa.sym} 1000 200 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 1000 170 0 1 {name=l119 lab=OUTP}
C {lab_pin.sym} 1000 230 0 1 {name=l120 lab=VSS}
C {capa.sym} 1060 200 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 1060 170 0 1 {name=l121 lab=OUTN}
C {lab_pin.sym} 1060 230 0 1 {name=l122 lab=VSS}
T {CW1-CW7: estimated wire load (LN LP 2 fF, DP DN 1 fF, CK 3 fF;
OUTP OUTN 5 fF: the wire to the logic input).} 700 260 0 0 0.2 0.2 {}
