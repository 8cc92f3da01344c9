* tones: small-signal multi-tone through the whole filter in normal mode (CAL_EN = 0): 200, 400,
* 600 and 800 kHz at 0.1 Vppd each, whole periods in one 5 us window from 5.097 us. Prints f3db_khz
* (post script: the -3 dB point against DC of the second-order fit through the tones) and the gains.
.include ../spice/wicfilt.spice
.include fixture.spice
.include tone_sources.spice
* Each tone 0.1 Vppd differential (a = 25 mV peak on each side).
.param tramp=10n trel=0.5u a=0.025 f1=200k f2=400k f3=600k f4=800k
vrst RST_N 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
vcal CAL_EN 0 0
.tran 1n 10.1u 0 4n
.control
set num_threads=1
* XSPICE devices cut trtol to 1, so put back ngspice's default (wicfilt time step control)
set xtrtol=7
save v(INPS) v(INNS) v(OUTP) v(OUTN) v(CAL_DONE)
run
wrdata tones.dat v(INPS)-v(INNS) v(OUTP)-v(OUTN) v(CAL_DONE)
.endc
.end
