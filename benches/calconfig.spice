* The filter's open-loop core in the search's calibration configuration, for cal_gain and the model's
* aeff deck: banks switching with their left plates on VCM, feedback open, mid-scale codes, the
* comparator mux on the OTA under test and the other OTA's outputs shorted. The deck sets vos, s1,
* s2 and t0; s1, s2 = 1 selects the OTA under test, whose output short opens and whose CMFB refresh
* parks at t0, with an ideal vos/2 in series with each of its inputs.
vdd VDD 0 {vdd}
vvcm VCMS 0 {vdd/2}
rvcm VCMS VCM 100
iref VDD IREF 10u
rref VDD IREF 10meg
vclk CLKS 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk CLKS CLK 50
vchold CHOLD 0 pwl(0 0 {t0} 0 {t0+1n} {vdd})
vo1 ORES1 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} {vdd*(1-s1)/2})
vo2 ORES2 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} {vdd*(1-s2)/2})
vsel1 SEL1 0 {vdd*(1+s1)/2}
vsel2 SEL2 0 {vdd*(1+s2)/2}
xdut VDD 0 VCM IREF CLK VCM VCM V1P V1N V2P V2N VBN VBNC VBP VBPC VBCM VDD 0 0 CHOLD ORES1 ORES2 SEL1 SEL2
+ G1P G1N O1P O1N CM1 CM1 G2P G2N O2P O2N CM2 CM2 wicfilt_open
vx1p G1P O1P dc {-vos/2*(1+s1)/2}
vx1n G1N O1N dc {vos/2*(1+s1)/2}
vx2p G2P O2P dc {-vos/2*(1+s2)/2}
vx2n G2N O2N dc {vos/2*(1+s2)/2}
