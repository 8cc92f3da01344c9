* stab: loop gains of the OTAs in their feedback networks, AC, on transistors.
* Each OTA's differential loop is broken at its inputs (between the virtual-ground nodes VG and
* the OTA's gates OI), each common-mode loop between the CMFB's output CMO and the OTA's control
* input CMI, with the charge-transfer configuration frozen in each clock phase (CLK held high: P1;
* low: P2) and the real loads around: both integrators, their banks, CMFBs, trim DACs, clkgen, bias,
* the comparator mux and the 1 pF per side output load. The logic levels of normal mode come from
* DC sources into the cells' logic inputs (each goes through the receiving cell's own inverter).
* The common-mode loops are also run in the calibration configuration (banks parked, CMFB refresh
* parked, feedback caps open), with the output short (ores) off and on, where the OTA has the
* lightest load.
* Fixtures (ideal, outside the IP): 1 GH inductors close each broken loop and the SC nodes at DC
* (only for the operating point); 1 F capacitors inject the test signal. The loop gain is
* T = -return/injected; its phase margin is 180 + phase(T) where |T| = 1, the phase taken in
* (-360, 0] so that a loop with positive feedback at DC (phase -180 there) shows a negative margin.
* Prints pm1_deg and pm2_deg once for each phase, pmcm1_deg and pmcm2_deg once for each of the four
* configurations (the row judges every value printed, so the worst counts), with the unity-gain
* frequencies fu* and phases ph* of each run.
.include ../spice/wicfilt.spice
.include frozen.spice
.param lbrk=1e9 cinj=1
.control
set num_threads=1
* P1 frozen (CLK high).
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v1n[acphase] = 180
ac dec 20 10k 2g
let t1 = -(v(g1p)-v(g1n))/(v(o1p)-v(o1n))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac fu1_p1 when t1db=0 fall=1
meas ac ph1_p1 find t1ph at=fu1_p1
let pm1_deg = 180 + ph1_p1 - 360*(ph1_p1 gt 0)
print pm1_deg
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
alter @v2n[acphase] = 180
ac dec 20 10k 2g
let t2 = -(v(g2p)-v(g2n))/(v(o2p)-v(o2n))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac fu2_p1 when t2db=0 fall=1
meas ac ph2_p1 find t2ph at=fu2_p1
let pm2_deg = 180 + ph2_p1 - 360*(ph2_p1 gt 0)
print pm2_deg
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
alter @vc1[acmag] = 1
ac dec 20 10k 2g
let tc1 = -v(cm1o)/v(cm1i)
let tc1db = db(tc1)
let tc1ph = 180/pi*cph(tc1)
meas ac fucm1_p1 when tc1db=0 fall=1
meas ac phcm1_p1 find tc1ph at=fucm1_p1
let pmcm1_deg = 180 + phcm1_p1 - 360*(phcm1_p1 gt 0)
print pmcm1_deg
alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac dec 20 10k 2g
let tc2 = -v(cm2o)/v(cm2i)
let tc2db = db(tc2)
let tc2ph = 180/pi*cph(tc2)
meas ac fucm2_p1 when tc2db=0 fall=1
meas ac phcm2_p1 find tc2ph at=fucm2_p1
let pmcm2_deg = 180 + phcm2_p1 - 360*(phcm2_p1 gt 0)
print pmcm2_deg
alter @vc2[acmag] = 0
* P2 frozen (CLK low).
alterparam clkv = 0
reset
alter @v1p[acmag] = 0.5
alter @v1n[acmag] = 0.5
alter @v1n[acphase] = 180
ac dec 20 10k 2g
let t1 = -(v(g1p)-v(g1n))/(v(o1p)-v(o1n))
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac fu1_p2 when t1db=0 fall=1
meas ac ph1_p2 find t1ph at=fu1_p2
let pm1_deg = 180 + ph1_p2 - 360*(ph1_p2 gt 0)
print pm1_deg
alter @v1p[acmag] = 0
alter @v1n[acmag] = 0
alter @v2p[acmag] = 0.5
alter @v2n[acmag] = 0.5
alter @v2n[acphase] = 180
ac dec 20 10k 2g
let t2 = -(v(g2p)-v(g2n))/(v(o2p)-v(o2n))
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac fu2_p2 when t2db=0 fall=1
meas ac ph2_p2 find t2ph at=fu2_p2
let pm2_deg = 180 + ph2_p2 - 360*(ph2_p2 gt 0)
print pm2_deg
alter @v2p[acmag] = 0
alter @v2n[acmag] = 0
alter @vc1[acmag] = 1
ac dec 20 10k 2g
let tc1 = -v(cm1o)/v(cm1i)
let tc1db = db(tc1)
let tc1ph = 180/pi*cph(tc1)
meas ac fucm1_p2 when tc1db=0 fall=1
meas ac phcm1_p2 find tc1ph at=fucm1_p2
let pmcm1_deg = 180 + phcm1_p2 - 360*(phcm1_p2 gt 0)
print pmcm1_deg
alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac dec 20 10k 2g
let tc2 = -v(cm2o)/v(cm2i)
let tc2db = db(tc2)
let tc2ph = 180/pi*cph(tc2)
meas ac fucm2_p2 when tc2db=0 fall=1
meas ac phcm2_p2 find tc2ph at=fucm2_p2
let pmcm2_deg = 180 + phcm2_p2 - 360*(phcm2_p2 gt 0)
print pmcm2_deg
alter @vc2[acmag] = 0
* Calibration: inputs to VCM, feedback caps open, banks and CMFB refresh parked, outputs released.
alterparam calv = 1
alterparam fbv = 0
alterparam holdv = 1
alterparam choldv = 1
reset
alter @vc1[acmag] = 1
ac dec 20 10k 2g
let tc1 = -v(cm1o)/v(cm1i)
let tc1db = db(tc1)
let tc1ph = 180/pi*cph(tc1)
meas ac fucm1_cal when tc1db=0 fall=1
meas ac phcm1_cal find tc1ph at=fucm1_cal
let pmcm1_deg = 180 + phcm1_cal - 360*(phcm1_cal gt 0)
print pmcm1_deg
alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac dec 20 10k 2g
let tc2 = -v(cm2o)/v(cm2i)
let tc2db = db(tc2)
let tc2ph = 180/pi*cph(tc2)
meas ac fucm2_cal when tc2db=0 fall=1
meas ac phcm2_cal find tc2ph at=fucm2_cal
let pmcm2_deg = 180 + phcm2_cal - 360*(phcm2_cal gt 0)
print pmcm2_deg
alter @vc2[acmag] = 0
* Calibration with the outputs shorted (ores).
alterparam oresv = 1
reset
alter @vc1[acmag] = 1
ac dec 20 10k 2g
let tc1 = -v(cm1o)/v(cm1i)
let tc1db = db(tc1)
let tc1ph = 180/pi*cph(tc1)
meas ac fucm1_cres when tc1db=0 fall=1
meas ac phcm1_cres find tc1ph at=fucm1_cres
let pmcm1_deg = 180 + phcm1_cres - 360*(phcm1_cres gt 0)
print pmcm1_deg
alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac dec 20 10k 2g
let tc2 = -v(cm2o)/v(cm2i)
let tc2db = db(tc2)
let tc2ph = 180/pi*cph(tc2)
meas ac fucm2_cres when tc2db=0 fall=1
meas ac phcm2_cres find tc2ph at=fucm2_cres
let pmcm2_deg = 180 + phcm2_cres - 360*(phcm2_cres gt 0)
print pmcm2_deg
alter @vc2[acmag] = 0
.endc
.end
