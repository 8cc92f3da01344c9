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
.include ../calconfig.spice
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
