* capture: what each search nulls of its bank's injection, against what normal mode delivers
* Both banks driven by clkgen, every left-plate source on VCM, each virtual ground loaded by its
* OTA as in the search (outputs shorted, CMFB refreshing) and by its feedback switch, off.
* Run 1, normal mode: both virtual grounds held at VCM by meter sources; each source's current
* charges a 10 pF meter, and the differential charge per phase over 10 phases is q1 (bank 1), q2
* (bank 2). Run 2, search configuration: CAL high, the virtual grounds free behind 1 Tohm; the
* differential virtual-ground voltage averaged over the same window is d1, d2, the term that each
* OTA's search nulls. The window is the sixth microsecond, because a free virtual ground starts up
* to 2 mV off (ff, 85 C) and settles with a 0.5 us time constant, while in the filter bank 2
* switches for 72 cycles before OTA2's first trial. Output-referred, with G1 = Csw1/C3 = 20/7 and
* G2 = CQ/C3 = 6/7:
*   inj_mv = G1 q1/Csw1 + G2 q2/C2 (normal mode), seen_mv = G1 d1 + G2 d2 (search),
*   left_mv = inj_mv - seen_mv, what the trim leaves of the injection.
* Charge into a virtual ground raises it, so q and d carry the same sign.
.param rm=1m calv=0
vdd VDD 0 {vdd}
vvcm VCMS 0 {vdd/2}
rvcm VCMS VCM 100
iref VDD IREF 10u
rref VDD IREF 10meg
vclk CLKS 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk CLKS CLK 50
vcal CAL 0 {calv*vdd}
vlo LO 0 0
vhi HI 0 {vdd}
xbias VDD 0 IREF VBN VBNC VBP VBPC VBCM VBD bias
xclk VDD 0 CLK LO CAL P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B clkgen
xb1 VCM VCM VCM VCM VCM VCM G1P G1N VCM P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E VDD 0 sampbank
xb2 VCM VCM G2P G2N VCM P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E VDD 0 sampbank2

* the OTAs as virtual-ground loads
xo1 VDD 0 G1P G1N O1P O1N CM1 T1P T1N VBN VBNC VBP VBPC ota_fc
xc1 VDD 0 O1P O1N CM1 VCM VBCM PC1 PC1B PC2 PC2B LO cmfb_sc
xs1 O1P O1N HI VDD 0 tgsw W=2 L=0.35
xf1p G1P A1P LO VDD 0 tgsw W=8 L=0.35
xf1n G1N A1N LO VDD 0 tgsw W=8 L=0.35
xo2 VDD 0 G2P G2N O2P O2N CM2 T2P T2N VBN VBNC VBP VBPC ota_fc
xc2 VDD 0 O2P O2N CM2 VCM VBCM PC1 PC1B PC2 PC2B LO cmfb_sc
xs2 O2P O2N HI VDD 0 tgsw W=2 L=0.35
xf2p G2P A2P LO VDD 0 tgsw W=8 L=0.35
xf2n G2N A2N LO VDD 0 tgsw W=8 L=0.35
ra1p A1P VCM 1k
ra1n A1N VCM 1k
ra2p A2P VCM 1k
ra2n A2N VCM 1k
* the trim DACs' share of the folding nodes at mid-scale is left out: it does not load the gates
rt1p T1P 0 1g
rt1n T1N 0 1g
rt2p T2P 0 1g
rt2n T2N 0 1g
cw1p G1P 0 10f
cw1n G1N 0 10f
cw2p G2P 0 10f
cw2n G2N 0 10f

* meters: ideal VCM sources behind rm, current copied into 10 pF
vm1p M1P VCM 0
vm1n M1N VCM 0
vm2p M2P VCM 0
vm2n M2N VCM 0
rm1p M1P G1P {rm}
rm1n M1N G1N {rm}
rm2p M2P G2P {rm}
rm2n M2N G2N {rm}
f1 0 Q1 vm1p 1
f1b Q1 0 vm1n 1
c1q Q1 0 10p
r1q Q1 0 1g
f2 0 Q2 vm2p 1
f2b Q2 0 vm2n 1
c2q Q2 0 10p
r2q Q2 0 1g

* one unit, 1 V step, read by the same kind of meter
vref REF 0 pwl(0 0 40n 0 60n 1)
xcref REF GR sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
vgr GR 0 0
fgr 0 QR vgr 1
cgr QR 0 10p
rgr QR 0 1g

.tran 1n 6u 0 1n
.control
set num_threads=1
save v(Q1) v(Q2) v(QR) v(G1P) v(G1N) v(G2P) v(G2N)
run
meas tran ur0 find v(QR) at=30n
meas tran ur1 find v(QR) at=90n
let cu = 10e-12 * (ur1 - ur0)
meas tran q1a find v(Q1) at=5u
meas tran q1b find v(Q1) at=6u
meas tran q2a find v(Q2) at=5u
meas tran q2b find v(Q2) at=6u
let q1 = 10e-12 * (q1b - q1a) / 10
let q2 = 10e-12 * (q2b - q2a) / 10
let inj1_mv = 1e3 * (20 / 7) * q1 / (20 * cu)
let inj2_mv = 1e3 * (6 / 7) * q2 / (4 * cu)

alterparam rm = 1e12
alterparam calv = 1
reset
run
let g1 = v(G1P) - v(G1N)
let g2 = v(G2P) - v(G2N)
meas tran d1 avg g1 from=5u to=6u
meas tran d2 avg g2 from=5u to=6u
let seen1_mv = 1e3 * (20 / 7) * d1
let seen2_mv = 1e3 * (6 / 7) * d2
let inj_mv = tran1.inj1_mv + tran1.inj2_mv
let seen_mv = seen1_mv + seen2_mv
let left_mv = inj_mv - seen_mv
echo "inj1_mv = $&tran1.inj1_mv"
echo "inj2_mv = $&tran1.inj2_mv"
echo "seen1_mv = $&seen1_mv"
echo "seen2_mv = $&seen2_mv"
echo "inj_mv = $&inj_mv"
echo "seen_mv = $&seen_mv"
echo "left_mv = $&left_mv"
.endc
.end
