* tone: 100 kHz, 1 Vppd through the whole filter in normal mode, calibration bypassed (CAL_EN = 0,
* mid-scale codes). Prints gain_db, thd_dbc, image_dbc (post script, from the output sampled once per
* 100 ns, 97 ns after each clock edge, over one coherent 10 us window) and power_mw (the VDD
* source over the same window, IREF included).
.include ../spice/wicfilt.spice
.include fixture.spice
.param tramp=10n trel=0.5u t0=5u
vrst RST_N 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
vcal CAL_EN 0 0
* 1 Vppd differential: 0.25 V peak on each side about VCM.
vinp INPS VCM sin(0 0.25 100k 0 0 0)
vinn INNS VCM sin(0 -0.25 100k 0 0 0)
.tran 1n 15.1u 0 2n
.control
set num_threads=1
* trtol stays at the 1 that XSPICE devices force: with 7 the image at ss read -102 dBc, not -115
save v(INPS) v(INNS) v(OUTP) v(OUTN) v(CAL_DONE) v(VDD) i(vdd)
run
meas tran idd avg i(vdd) from=5u to=15u
let power_mw = -idd * v(VDD)[length(v(VDD))-1] * 1e3
print power_mw
wrdata tone.dat v(INPS)-v(INNS) v(OUTP)-v(OUTN) v(CAL_DONE)
.endc
.end
