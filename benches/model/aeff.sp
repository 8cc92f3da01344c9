* aeff: each OTA's integration gain in calibration for the model, one transient per OTA
* The calibration configuration of benches/blocks/cal_gain.sp, cut to one sign: +vos in series with
* the inputs of the OTA under test, whose output short opens at t0 (a rising edge), and A_eff from
* its output 1100 ns later, at the strobe. The -vos run of cal_gain.sp only removes the OTA's own
* residual at mid-scale codes, which blk_strobe puts below 0.4 uV, 0.2 % of vos.
.include ../../spice/wicfilt.spice
.include ../openloop.spice
.param vos=0.2m s1=1 s2=-1 t0=3u
* long transients of the whole filter, so KLU as in the bench fixture
.options klu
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
.tran 1n 4.1u 0 1n
.control
set num_threads=1
save V1P V1N V2P V2N
run
let d1 = v(V1P) - v(V1N)
meas tran a1 find d1 at=3u
meas tran b1 find d1 at=4.1u
alterparam s1=-1
alterparam s2=1
reset
run
let d2 = v(V2P) - v(V2N)
meas tran a2 find d2 at=3u
meas tran b2 find d2 at=4.1u
* figures of the first run are kept in its own plot
let a_eff1 = (tran1.b1 - tran1.a1) / 0.2m
let a_eff2 = (b2 - a2) / 0.2m
let t_aeff_ns = 1100
print a_eff1 a_eff2 t_aeff_ns
.endc
.end
