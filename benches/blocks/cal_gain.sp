* cal_gain: each OTA's integration gain in the calibration configuration (design review R2)
* Both integrators as in calibration: inputs and integrating caps' virtual-ground plates on VCM
* (CAL), feedback open (FBEN = 0), banks parked (HOLD), trim codes mid-scale, the comparator mux on
* the OTA under test with the comparator as its load, the other OTA's outputs shorted, the 1 pF per
* side output load. CLK runs (the CMFB refreshes) until 3 us; then the CMFB refresh is parked
* (CHOLD) and the output short of the OTA under test (ORES) opens: it integrates open loop for
* 900 ns (4.5 clock periods, as the search does before its strobe).
* Fixture: an ideal DC source vos/2 in series with each input of the OTA under test (between its
* virtual-ground node and its gate), +-vos in two runs: A_eff = output difference / (2 vos).
* Prints a_eff1, a_eff2 (OTA1, OTA2) and vin1_uv, vin2_uv: the peak-to-peak differential excursion of
* the OTA's virtual-ground nodes during the integration (the input error the coupling adds).
.include ../../spice/wicfilt.spice
.param vos=0.2m s1=1 s2=-1 t0=3u
vdd VDD 0 {vdd}
vvcm VCMS 0 {vdd/2}
rvcm VCMS VCM 100
iref VDD IREF 10u
rref VDD IREF 10meg
vclk CLKS 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk CLKS CLK 50
vhi LHI 0 {vdd}
vlo LLO 0 0
vchold CHOLD 0 pwl(0 0 {t0} 0 {t0+1n} {vdd})
* ORES of the OTA under test opens at t0; the other OTA's stays closed. s1, s2 = 1 selects.
vo1 ORES1 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} {vdd*(1-s1)/2})
vo2 ORES2 0 pwl(0 {vdd} {t0} {vdd} {t0+1n} {vdd*(1-s2)/2})
vsel1 SEL1 0 {vdd*(1+s1)/2}
vsel2 SEL2 0 {vdd*(1+s2)/2}
xbias VDD 0 IREF VBN VBNC VBP VBPC VBCM VBD bias
xclk VDD 0 CLK LHI P1 P1B P1E P1EB P2 P2B P2E P2EB PC1 PC1B PC2 PC2B clkgen
xi1 VDD 0 VCM VCM V2P V2N V1P V1N G1P G1N O1P O1N CM1 CM1 VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P1E P1EB P2 P2B P2E P2EB PC1 PC1B PC2 PC2B LHI LLO LLO LLO LLO LLO LLO LHI LLO CHOLD ORES1 LLO integ1
xi2 VDD 0 V1P V1N V2P V2N G2P G2N O2P O2N CM2 CM2 VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P1E P1EB P2 P2B P2E P2EB PC1 PC1B PC2 PC2B LHI LLO LLO LLO LLO LLO LLO LHI LLO CHOLD ORES2 LLO integ2
vx1p G1P O1P dc {-vos/2*(1+s1)/2}
vx1n G1N O1N dc {vos/2*(1+s1)/2}
vx2p G2P O2P dc {-vos/2*(1+s2)/2}
vx2n G2N O2N dc {vos/2*(1+s2)/2}
xm1p V1P CMPP SEL1 VDD 0 tgsw W=1 L=0.35
xm1n V1N CMPN SEL1 VDD 0 tgsw W=1 L=0.35
xm2p V2P CMPP SEL2 VDD 0 tgsw W=1 L=0.35
xm2n V2N CMPN SEL2 VDD 0 tgsw W=1 L=0.35
xcmp VDD 0 CMPP CMPN LLO COP CON strongarm
xclp V2P 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln V2N 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
.tran 1n 4u 0 1n
.control
set num_threads=1
* OTA1, +vos and -vos
run
let d1 = v(V1P) - v(V1N)
let g1 = v(G1P) - v(G1N)
meas tran va1 find d1 at=3.9u
meas tran vg1 max g1 from=3.0u to=3.9u
meas tran vh1 min g1 from=3.0u to=3.9u
alterparam vos=-0.2m
reset
run
let d1 = v(V1P) - v(V1N)
meas tran vb1 find d1 at=3.9u
let a_eff1 = (tran1.va1 - tran2.vb1) / 0.4m
let vin1_uv = 1e6 * (tran1.vg1 - tran1.vh1)
print a_eff1 vin1_uv
* OTA2
alterparam vos=0.2m
alterparam s1=-1
alterparam s2=1
reset
run
let d2 = v(V2P) - v(V2N)
let g2 = v(G2P) - v(G2N)
meas tran va2 find d2 at=3.9u
meas tran vg2 max g2 from=3.0u to=3.9u
meas tran vh2 min g2 from=3.0u to=3.9u
alterparam vos=-0.2m
reset
run
let d2 = v(V2P) - v(V2N)
meas tran vb2 find d2 at=3.9u
let a_eff2 = (tran3.va2 - tran4.vb2) / 0.4m
let vin2_uv = 1e6 * (tran3.vg2 - tran3.vh2)
print a_eff2 vin2_uv
.endc
.end
