* strongarm decision bench: +5 mV and -5 mV at input CM 0.6, 0.9 and 1.2 V, one strobe each
* CLK: 1 ns edges, high 100 ns, period 200 ns (as the calibration strobe). Decision k: inputs set
* 10 ns after CLK falls, CLK rises at 100n + 200n*k. The signs alternate so every decision flips the
* SR latch (the slow case). Decision 0 (-5 mV at 0.9 V) only sets the latch before the six measured.
* Prints tdec_ns (worst CLK rise 50% to the rising SR-latch output at vdd/2), ok (1 if all six are
* right and the outputs complementary), iavg_ua (average supply current over the run),
* iidle_na (supply current in the last 60 ns of a CLK-low phase: no static path).
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
* inputs: decision k set at 200n*k + 10n (1 ns ramp)
vinp inp 0 pwl(0 0.8975 210n 0.8975 211n 0.6025 410n 0.6025 411n 0.5975 610n 0.5975 611n 0.9025
+ 810n 0.9025 811n 0.8975 1010n 0.8975 1011n 1.2025 1210n 1.2025 1211n 1.1975)
vinn inn 0 pwl(0 0.9025 210n 0.9025 211n 0.5975 410n 0.5975 411n 0.6025 610n 0.6025 611n 0.8975
+ 810n 0.8975 811n 0.9025 1010n 0.9025 1011n 1.1975 1210n 1.1975 1211n 1.2025)
xc vdd 0 inp inn clk outp outn strongarm
.control
set num_threads=1
save v(clk) v(outp) v(outn) i(vdd) v(vdd)
tran 0.05n 1500n
meas tran vdd_ find v(vdd) at=10n
let h = vdd_/2
* failing values first: a measure that fails leaves these
let d1 = 1e-6
let d2 = 1e-6
let d3 = 1e-6
let d4 = 1e-6
let d5 = 1e-6
let d6 = 1e-6
meas tran d1 trig v(clk) val=$&h rise=1 td=250n targ v(outp) val=$&h rise=1 td=250n
meas tran d2 trig v(clk) val=$&h rise=1 td=450n targ v(outn) val=$&h rise=1 td=450n
meas tran d3 trig v(clk) val=$&h rise=1 td=650n targ v(outp) val=$&h rise=1 td=650n
meas tran d4 trig v(clk) val=$&h rise=1 td=850n targ v(outn) val=$&h rise=1 td=850n
meas tran d5 trig v(clk) val=$&h rise=1 td=1050n targ v(outp) val=$&h rise=1 td=1050n
meas tran d6 trig v(clk) val=$&h rise=1 td=1250n targ v(outn) val=$&h rise=1 td=1250n
* levels 95 ns after each rise (CLK still high) and 90 ns later (CLK low: held)
let ok = 1
let sgn = vector(6)
let sgn[0] = 1
let sgn[1] = -1
let sgn[2] = 1
let sgn[3] = -1
let sgn[4] = 1
let sgn[5] = -1
let k = 0
while k < 6
  let ta = 395e-9 + 200e-9*k
  let tb = ta + 90e-9
  meas tran pa find v(outp) at=$&ta
  meas tran na find v(outn) at=$&ta
  meas tran pb find v(outp) at=$&tb
  meas tran nb find v(outn) at=$&tb
  let want = sgn[k]
  if want > 0
    if (pa < 0.9*vdd_) | (na > 0.1*vdd_) | (pb < 0.9*vdd_) | (nb > 0.1*vdd_)
      let ok = 0
    end
  else
    if (na < 0.9*vdd_) | (pa > 0.1*vdd_) | (nb < 0.9*vdd_) | (pb > 0.1*vdd_)
      let ok = 0
    end
  end
  let k = k + 1
end
let tw = d1
if d2 > tw
  let tw = d2
end
if d3 > tw
  let tw = d3
end
if d4 > tw
  let tw = d4
end
if d5 > tw
  let tw = d5
end
if d6 > tw
  let tw = d6
end
meas tran ia avg i(vdd) from=200n to=1400n
meas tran ii avg i(vdd) from=1340n to=1398n
let tdec_ns = tw*1e9
let iavg_ua = -ia*1e6
let iidle_na = -ii*1e9
echo "tdec_ns = $&tdec_ns"
echo "ok = $&ok"
echo "iavg_ua = $&iavg_ua"
echo "iidle_na = $&iidle_na"
print d1 d2 d3 d4 d5 d6
.endc
.end
