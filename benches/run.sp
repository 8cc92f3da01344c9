* run: the whole power-up at once. The supply ramps in 1 us, CLK and IREF run, RST_N rises at 2 us
* with CAL_EN = 1: the filter calibrates itself and then passes a 100 kHz, 1 Vppd tone that has
* been applied from the start. Prints gain_db, thd_dbc and image_dbc (post script: output over input
* fundamental in one coherent 10 us window starting 33.5 us; CAL_DONE must be high by 31.4 us, else
* failing figures), then the search's cycles and the trim codes code1 and code2.
.include ../spice/wicfilt.spice
.include fixture.spice
.param tramp=1u
vrst RST_N 0 pwl(0 0 2u 0 2.001u {vdd})
vcal CAL_EN 0 {vdd}
vinp INPS VCM sin(0 0.25 100k 0 0 0)
vinn INNS VCM sin(0 -0.25 100k 0 0 0)
.tran 1n 43.5u 0 2n
.control
set num_threads=1
* XSPICE devices cut trtol to 1, so put back ngspice's default (wicfilt time step control)
set xtrtol=7
save v(INPS) v(INNS) v(OUTP) v(OUTN) v(CAL_DONE) v(RST_N)
+ v(xdut.t15) v(xdut.t14) v(xdut.t13) v(xdut.t12) v(xdut.t11) v(xdut.t10)
+ v(xdut.t25) v(xdut.t24) v(xdut.t23) v(xdut.t22) v(xdut.t21) v(xdut.t20)
run
wrdata run.dat v(INPS)-v(INNS) v(OUTP)-v(OUTN) v(CAL_DONE)
wrdata search.dat v(RST_N) v(CAL_DONE)
+ v(xdut.t15) v(xdut.t14) v(xdut.t13) v(xdut.t12) v(xdut.t11) v(xdut.t10)
+ v(xdut.t25) v(xdut.t24) v(xdut.t23) v(xdut.t22) v(xdut.t21) v(xdut.t20)
.endc
.end
