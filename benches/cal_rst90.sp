* cal_rst90: the cal bench with RST_N released as the supply reaches 90% (0.9 us); a copy of cal.sp
* but for this title and the .param line (a corner parameter cannot override a deck .param). Edit alike.
.include ../spice/wicfilt.spice
.include fixture.spice
.param tramp=1u trst=0.9u tclk0=0
.csparam vclk_high={vdd}
.csparam tclk0={tclk0}
vrst RST_N 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
vcal CAL_EN 0 {vdd}
vinp INPS VCM 0
vinn INNS VCM 0
.tran 1n 33.4u 0 4n
.control
set num_threads=1
set xtrtol=7

* The fixture's clock has no delay parameter, so a late CLK moves its source here
if tclk0 > 0
  alter @vclk[pulse] = [ 0 $&vclk_high $&tclk0 1n 1n 99n 200n ]
end

save v(VDD) v(RST_N) v(CAL_DONE) v(OUTP) v(OUTN) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbd) v(xdut.xcore.v1p) v(xdut.xcore.v1n)
+ v(xdut.t15) v(xdut.t14) v(xdut.t13) v(xdut.t12) v(xdut.t11) v(xdut.t10)
+ v(xdut.t25) v(xdut.t24) v(xdut.t23) v(xdut.t22) v(xdut.t21) v(xdut.t20)
run
wrdata cal.dat v(VDD) v(RST_N) v(CAL_DONE) v(OUTP)-v(OUTN) v(xdut.xcore.vbn) v(xdut.xcore.vbp) v(xdut.xcore.vbd)
+ (v(xdut.xcore.v1p)+v(xdut.xcore.v1n))/2 (v(OUTP)+v(OUTN))/2
+ v(xdut.t15) v(xdut.t14) v(xdut.t13) v(xdut.t12) v(xdut.t11) v(xdut.t10)
+ v(xdut.t25) v(xdut.t24) v(xdut.t23) v(xdut.t22) v(xdut.t21) v(xdut.t20)
.endc
.end
