* Frozen charge-transfer configuration of wicfilt for AC benches (stab, noise): both integrators,
* their banks, CMFBs, trim DACs, clkgen (CLK held at a DC level), bias, the comparator mux and the
* comparator, the input source impedance and the 1 pF per side output load. The logic levels come
* from DC sources into the cells' logic inputs (each through the receiving cell's own inverter).
* Fixtures (ideal, outside the IP), set by the deck:
*   lbrk  the loop breaks: between each virtual ground G and its OTA's inputs O, and between each
*         CMFB output CMO and its OTA's control input CMI (1 GH: broken for AC, closed for DC;
*         1 pH: closed)
*   cinj  the capacitors that inject the test signal at O and CMI (1 F: injected; 1e-30 F: none)
*   lbig  DC paths for the operating point of the SC nodes that only capacitors reach (each virtual
*         ground to the output that its integrating cap goes to; each CMFB output to VBCM)
.param lbig=1e9
* The configuration, as logic levels (1 = vdd), altered between runs with alterparam.
.param clkv=1 calv=0 fbv=1 holdv=0 choldv=0 oresv=0
vdd VDD 0 {vdd}
vvcm VCMS 0 dc {vdd/2} ac 0
rvcm VCMS VCM 100
iref VDD IREF 10u
rref VDD IREF 10meg
vclk CLKS 0 {clkv*vdd}
rclk CLKS CLK 50
* Logic levels: mid-scale codes, normal mode. The calibration runs alter them.
vhi LHI 0 {vdd}
vlo LLO 0 0
vcal CAL 0 {calv*vdd}
vfb FBEN 0 {fbv*vdd}
vhold HOLD 0 {holdv*vdd}
vchold CHOLD 0 {choldv*vdd}
vores ORES 0 {oresv*vdd}
vsel SEL 0 0
xbias VDD 0 IREF VBN VBNC VBP VBPC VBCM VBD bias
xclk VDD 0 CLK HOLD P1 P1B P1E P1EB P2 P2B P2E P2EB PC1 PC1B PC2 PC2B clkgen
xi1 VDD 0 INP INN V2P V2N V1P V1N G1P G1N O1P O1N CM1O CM1I VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P1E P1EB P2 P2B P2E P2EB PC1 PC1B PC2 PC2B LHI LLO LLO LLO LLO LLO LLO CAL FBEN CHOLD ORES LLO integ1
xi2 VDD 0 V1P V1N V2P V2N G2P G2N O2P O2N CM2O CM2I VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P1E P1EB P2 P2B P2E P2EB PC1 PC1B PC2 PC2B LHI LLO LLO LLO LLO LLO LLO CAL FBEN CHOLD ORES LLO integ2
* The comparator mux and comparator, off, as the OTAs see them.
xm1p V1P CMPP SEL VDD 0 tgsw W=1 L=0.35
xm1n V1N CMPN SEL VDD 0 tgsw W=1 L=0.35
xm2p V2P CMPP SEL VDD 0 tgsw W=1 L=0.35
xm2n V2N CMPN SEL VDD 0 tgsw W=1 L=0.35
xcmp VDD 0 CMPP CMPN LLO COP CON strongarm
* Input at VCM through the source impedance; output load 1 pF per side.
rinp VCM INP 200
rinn VCM INN 200
xclp V2P 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln V2N 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
* Differential loop breaks at the OTA inputs, and DC paths for the floating virtual grounds
* (each VG to the output its integrating capacitor goes to: the integrator's own DC feedback).
l1p G1P O1P {lbrk}
l1n G1N O1N {lbrk}
c1p O1P I1P {cinj}
c1n O1N I1N {cinj}
v1p I1P 0 dc 0 ac 0
v1n I1N 0 dc 0 ac 0
ld1p V1N G1P {lbig}
ld1n V1P G1N {lbig}
l2p G2P O2P {lbrk}
l2n G2N O2N {lbrk}
c2p O2P I2P {cinj}
c2n O2N I2N {cinj}
v2p I2P 0 dc 0 ac 0
v2n I2N 0 dc 0 ac 0
ld2p V2N G2P {lbig}
ld2n V2P G2N {lbig}
* Common-mode loop breaks, and the DC level of the CMFB's capacitive output (VBCM).
lc1 CM1O CM1I {lbrk}
cc1 CM1I J1 {cinj}
vc1 J1 0 dc 0 ac 0
ldc1 VBCM CM1O {lbig}
lc2 CM2O CM2I {lbrk}
cc2 CM2I J2 {cinj}
vc2 J2 0 dc 0 ac 0
ldc2 VBCM CM2O {lbig}
