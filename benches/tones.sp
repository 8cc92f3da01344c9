* tones: small-signal multi-tone through the whole filter in normal mode (CAL_EN = 0): 100, 400,
* 500 and 600 kHz at 0.1 Vppd each, whole periods in one 10 us window. Prints f3db_khz (post
* script: each tone's gain against the 100 kHz tone, -3 dB crossing interpolated) and the gains.
.include ../spice/wicfilt.spice
.include fixture.spice
.param tramp=10n trel=0.5u a=0.025
vrst RST_N 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
vcal CAL_EN 0 0
* Each tone 0.1 Vppd differential (a = 25 mV peak on each side); phases spread the peaks.
vinp INPS P3 sin(0 {a} 100k 0 0 0)
vp3 P3 P2 sin(0 {a} 400k 0 0 60)
vp2 P2 P1 sin(0 {a} 500k 0 0 150)
vp1 P1 VCM sin(0 {a} 600k 0 0 250)
vinn INNS N3 sin(0 {-a} 100k 0 0 0)
vn3 N3 N2 sin(0 {-a} 400k 0 0 60)
vn2 N2 N1 sin(0 {-a} 500k 0 0 150)
vn1 N1 VCM sin(0 {-a} 600k 0 0 250)
.tran 1n 17.1u 0 1n
.control
set num_threads=1
save v(INPS) v(INNS) v(OUTP) v(OUTN) v(CAL_DONE)
run
wrdata tones.dat v(INPS)-v(INNS) v(OUTP)-v(OUTN) v(CAL_DONE)
.endc
.end
