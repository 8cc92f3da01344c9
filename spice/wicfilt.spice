* wicfilt: double-sampled fully differential SC lowpass biquad with power-up offset trim
.include integ1.spice
.include integ2.spice

.subckt wicfilt VDD VSS INP INN OUTP OUTN VCM IREF CLK RST_N CAL_EN CAL_DONE
xcore VDD VSS INP INN OUTP OUTN VCM IREF CLK COP T15 T14 T13 T12 T11 T10 T25 T24 T23 T22 T21 T20
+ H1 H2 CAL FBEN HOLD CHOLD SEL1 SEL2 O1 O2 IRST CSTB wicfilt_core

* calibration logic, vectors MSB first as in rtl/wicfilt_cal_cosim.sv
.model wicfilt_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wicfilt_cal.vvp"]
* One threshold at vdd/2 and no unknown band: an edge through a band would reach the logic as
* 0 -> x -> 1, which Verilog counts as two rising edges.
.model wicfilt_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)
.model wicfilt_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=0.3e-9 t_fall=0.3e-9)
ain [CLK RST_N CAL_EN COP] [dclk drst den dcmp] wicfilt_in
acal [dclk drst den dcmp] [dt15 dt14 dt13 dt12 dt11 dt10 dt25 dt24 dt23 dt22 dt21 dt20 dh1 dh2 dcal dfben
+ dhold dchold dsel1 dsel2 do1 do2 dirst dcstb ddone] wicfilt_cal_logic
aout [dt15 dt14 dt13 dt12 dt11 dt10 dt25 dt24 dt23 dt22 dt21 dt20 dh1 dh2 dcal dfben
+ dhold dchold dsel1 dsel2 do1 do2 dirst dcstb ddone] [T15 T14 T13 T12 T11 T10 T25 T24 T23 T22 T21 T20 H1 H2 CAL FBEN
+ HOLD CHOLD SEL1 SEL2 O1 O2 IRST CSTB DONE] wicfilt_out
xdone DONE CAL_DONE VDD VSS obuf
.ends wicfilt

* the analog core: every logic input enters through an inverter inside its receiving cell
.subckt wicfilt_core VDD VSS INP INN OUTP OUTN VCM IREF CLK COP T15 T14 T13 T12 T11 T10 T25 T24 T23 T22 T21 T20
+ H1 H2 CAL FBEN HOLD CHOLD SEL1 SEL2 O1 O2 IRST CSTB
xloops VDD VSS INP INN OUTP OUTN VCM IREF CLK COP T15 T14 T13 T12 T11 T10 T25 T24 T23 T22 T21 T20
+ H1 H2 CAL FBEN HOLD CHOLD SEL1 SEL2 O1 O2 IRST CSTB
+ G1P G1N G1P G1N CM1 CM1 G2P G2N G2P G2N CM2 CM2 V1P V1N VBN VBNC VBP VBPC VBCM VBD wicfilt_loops
.ends wicfilt_core

* The same core with its loops cut open at ports, for the open-loop benches. Each virtual ground G
* and its OTA's inputs O, and each CMFB output CMO and its OTA's CM input CMI, are separate ports.
.subckt wicfilt_loops VDD VSS INP INN OUTP OUTN VCM IREF CLK COP T15 T14 T13 T12 T11 T10 T25 T24 T23 T22 T21 T20
+ H1 H2 CAL FBEN HOLD CHOLD SEL1 SEL2 O1 O2 IRST CSTB
+ G1P G1N O1P O1N CM1O CM1I G2P G2N O2P O2N CM2O CM2I V1P V1N VBN VBNC VBP VBPC VBCM VBD
xbias VDD VSS IREF VBN VBNC VBP VBPC VBCM VBD bias
xclk VDD VSS CLK HOLD CAL P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B clkgen
xi1 VDD VSS INP INN OUTP OUTN V1P V1N G1P G1N O1P O1N CM1O CM1I VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B T15 T14 T13 T12 T11 T10 H1 CAL FBEN CHOLD O1 IRST integ1
xi2 VDD VSS V1P V1N OUTP OUTN G2P G2N O2P O2N CM2O CM2I VCM VBN VBNC VBP VBPC VBCM VBD
+ P1 P1B P2 P2B Z1 Z1B Z2 Z2B P1E P2E PC1 PC1B PC2 PC2B T25 T24 T23 T22 T21 T20 H2 FBEN CHOLD O2 IRST integ2

* comparator mux, each OTA's own outputs uncrossed: cmp = 1 means the trial code overshoots
xm1p V1P CMPP SEL1 VDD VSS tgsw W=1 L=0.35
xm1n V1N CMPN SEL1 VDD VSS tgsw W=1 L=0.35
xm2p OUTP CMPP SEL2 VDD VSS tgsw W=1 L=0.35
xm2n OUTN CMPN SEL2 VDD VSS tgsw W=1 L=0.35
cwcp CMPP VSS 10f
cwcn CMPN VSS 10f
xcmp VDD VSS CMPP CMPN CSTB COP CON strongarm

.ends wicfilt_loops
