* model tones: the whole filter's -3 dB point from a short multi-tone transient (CAL_EN = 0)
* Tones at 250, 500, 750 and 1000 kHz, 0.1 Vppd each, whole periods in one 4 us window from 4.097 us.
.include ../../spice/wicfilt.spice
.include ../fixture.spice
.include ../tone_sources.spice
.param tramp=10n trel=0.5u a=0.025 f1=250k f2=500k f3=750k f4=1000k
vrst RST_N 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
vcal CAL_EN 0 0
.tran 1n 8.1u 0 1n
.control
set num_threads=1
save v(INPS) v(INNS) v(OUTP) v(OUTN) v(CAL_DONE)
run
wrdata tones.dat v(INPS)-v(INNS) v(OUTP)-v(OUTN) v(CAL_DONE)
.endc
.end
