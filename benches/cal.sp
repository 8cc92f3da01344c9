* cal: power-up offset calibration with the input shorted (INP = INN = VCM through 200 ohm).
* The supply ramps in 1 us; RST_N rises at trst (2 us) with CAL_EN = 1, so the trimmed offset is
* that of the first calibration after power-up, from a cold start.
* Prints (post script): cycles, offset_mv, startup_us, code1, code2.
* CAL_DONE rises about 137 clock periods after the release (29.4 us), and the post script averages
* the offset from 3 us to 3.4 us after it, so the run ends at 33.4 us. The untrimmed offset comes
* from the hold deck with mid-scale codes, which draws the same devices for a mismatch sample.
* With the logic's XSPICE devices in the circuit, ngspice cuts trtol from 7 to 1 for every device,
* and the clock generator's edges then took three quarters of the time points. So cal, run and
* tones set xtrtol back to 7, and cal and tones cap the step at 4 ns, run at 2 ns: the same figures
* in less than half the CPU time (wicfilt time step control). tone keeps trtol at 1 and a 2 ns cap.
* cal_rst90.sp and cal_clklate.sp are copies of this deck with other trst and tclk0, so edit them alike.
.include ../spice/wicfilt.spice
.include fixture.spice
.param tramp=1u trst=2u tclk0=0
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
