* Frozen charge-transfer configuration of wicfilt for the AC benches (stab, noise)
* CLK is held at a DC level, so one phase's switches stay closed. Ideal fixtures outside the IP:
* lbrk breaks the loops between G and O and between CMO and CMI (1 GH open for AC, 1 pH closed),
* cinj injects the test signal (1 F on, 1e-30 F off), and lbig gives DC paths to the SC nodes that
* only capacitors reach.
.include openloop.spice
.param lbig=1e9
* logic levels, altered between runs
.param clkv=1 calv=0 fbv=1 holdv=0 choldv=0 oresv=0
vdd VDD 0 {vdd}
vvcm VCMS 0 dc {vdd/2} ac 0
rvcm VCMS VCM 100
iref VDD IREF 10u
rref VDD IREF 10meg
vclk CLKS 0 {clkv*vdd}
rclk CLKS CLK 50
vcal CAL 0 {calv*vdd}
vfb FBEN 0 {fbv*vdd}
vhold HOLD 0 {holdv*vdd}
vchold CHOLD 0 {choldv*vdd}
vores ORES 0 {oresv*vdd}
xdut VDD 0 VCM IREF CLK INP INN V1P V1N V2P V2N VBN VBNC VBP VBPC VBCM CAL FBEN HOLD CHOLD ORES ORES 0 0
+ G1P G1N O1P O1N CM1O CM1I G2P G2N O2P O2N CM2O CM2I wicfilt_open
rinp VCM INP 200
rinn VCM INN 200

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
