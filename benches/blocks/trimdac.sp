* trimdac static bench: codes 0, 31, 32, 63 and HALF off/on, IP and IN held at 1.35 V (the folding nodes)
* Fixture: VBD from the bias cell (IREF = 10 uA), as in the filter; the cell has its own supply source
* so its dump current is seen. I_IP, I_IN = currents the DAC sinks.
* Prints i_u_na (unit current, (D(63) - D(0))/126 with D = I_IP - I_IN), step31_lsb (error of the
* 31-to-32 step in LSB = 2 Iu), half_lsb (change of D when HALF turns on, in LSB; ideal -0.5),
* itot_ua (I_IP + I_IN + cell supply current, code 0, HALF off), and the check ok_codes (1 if D(0) < 0,
* D(63) > 0 and D(32) > D(31)).
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
xb vdd 0 iref vbn vbnc vbp vbpc vbcm vbd bias
vip ip 0 1.35
vin in 0 1.35
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vh half 0 0
xd vddc 0 vbd d0 d1 d2 d3 d4 d5 half ip in trimdac
.control
set num_threads=1
op
let vv = v(vdd)
set vvs = "$&vv"
* code 0, HALF off
* code 63
alter vd0 dc = $vvs
alter vd1 dc = $vvs
alter vd2 dc = $vvs
alter vd3 dc = $vvs
alter vd4 dc = $vvs
alter vd5 dc = $vvs
op
* code 31
alter vd5 dc = 0
op
* code 31 with HALF on
alter vh dc = $vvs
op
* code 32
alter vh dc = 0
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = $vvs
op
* plots: op1 code 0, op2 code 63, op3 code 31, op4 code 31 + HALF, op5 code 32
let dd0 = -op1.vip#branch + op1.vin#branch
let itot = -op1.vip#branch - op1.vin#branch - op1.vddc#branch
let dd63 = -op2.vip#branch + op2.vin#branch
let dd31 = -op3.vip#branch + op3.vin#branch
let dd31h = -op4.vip#branch + op4.vin#branch
let dd32 = -op5.vip#branch + op5.vin#branch
let iu = (dd63 - dd0)/126
let lsb = 2*iu
let i_u_na = iu*1e9
let step31_lsb = (dd32 - dd31)/lsb - 1
let half_lsb = (dd31h - dd31)/lsb
let itot_ua = itot*1e6
let ok_codes = 0
if (dd0 < 0) & (dd63 > 0) & (dd32 > dd31)
  let ok_codes = 1
end
echo "i_u_na = $&i_u_na"
echo "step31_lsb = $&step31_lsb"
echo "half_lsb = $&half_lsb"
echo "itot_ua = $&itot_ua"
echo "ok_codes = $&ok_codes"
.endc
.end
