* hold: output offset of the analog core with its trim codes held by DC logic levels, input shorted
.include ../spice/wicfilt.spice
.param tramp=1u code1=32 code2=32 tirst={tramp+400n}
.func bit(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

vdd VDD 0 pwl(0 0 {tramp} {vdd})
vvcm VCMS 0 pwl(0 0 {tramp} {vdd/2})
rvcm VCMS VCM 100
iref VDD IREF 10u
rref VDD IREF 10meg
vclk CLKS 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk CLKS CLK 50
rinp VCM INP 200
rinn VCM INN 200

* Keep this order (core, CAL_DONE driver, loads) as the whole filter has it, so that a mismatch
* sample draws the same devices as in cal.sp.
xcore VDD 0 INP INN OUTP OUTN VCM IREF CLK COP T15 T14 T13 T12 T11 T10 T25 T24 T23 T22 T21 T20
+ H1 H2 CAL FBEN HOLD CHOLD SEL1 SEL2 O1 O2 IRST CSTB wicfilt_core
xdone DONE CAL_DONE VDD 0 obuf
xclp OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcln OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcld CAL_DONE 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* trim codes
vt15 T15 0 {bit(code1, 32)}
vt14 T14 0 {bit(code1, 16)}
vt13 T13 0 {bit(code1, 8)}
vt12 T12 0 {bit(code1, 4)}
vt11 T11 0 {bit(code1, 2)}
vt10 T10 0 {bit(code1, 1)}
vt25 T25 0 {bit(code2, 32)}
vt24 T24 0 {bit(code2, 16)}
vt23 T23 0 {bit(code2, 8)}
vt22 T22 0 {bit(code2, 4)}
vt21 T21 0 {bit(code2, 2)}
vt20 T20 0 {bit(code2, 1)}

* normal mode
vh1 H1 0 0
vh2 H2 0 0
vcal CAL 0 0
vfben FBEN 0 {vdd}
vhold HOLD 0 0
vchold CHOLD 0 0
vsel1 SEL1 0 0
vsel2 SEL2 0 0
vo1 O1 0 0
vo2 O2 0 0
vcstb CSTB 0 0
vdone DONE 0 {vdd}
virst IRST 0 pwl(0 {vdd} {tirst} {vdd} {tirst+0.3n} 0)

.tran 1n 6u 0 1n
.control
set num_threads=1
save v(OUTP) v(OUTN)
run
* two clock periods at the end, and the same two periods 0.8 us earlier
let vout = v(OUTP) - v(OUTN)
meas tran vlate avg vout from=5.6u to=6u
meas tran vearly avg vout from=4.8u to=5.2u
let offset_mv = 1e3 * vlate
let settle_uv = 1e6 * (vlate - vearly)
echo "offset_mv = $&offset_mv"
echo "settle_uv = $&settle_uv"
.endc
.end
