* strongarm input-referred offset of one mismatch sample, by bisection at input CM 0.9 V
* Each step is a fresh 150 ns transient (one CLK strobe at 51 ns) with a differential input vd;
* alterparam + reset keep the sample's mismatch. OUTP > OUTN at the end = decided INP > INN.
* vos_mv is the trip point: the comparator decides INP > INN when vinp - vinn > vos_mv.
* 12 halvings of +-25 mV: 0.012 mV resolution. A sample whose trip point is outside +-25 mV
* prints about +-25 (an obvious failure against the 3 mV sigma budget).
.param vd=0
.param vcmi=0.9
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
vinp inp 0 {vcmi + vd/2}
vinn inn 0 {vcmi - vd/2}
xc vdd 0 inp inn clk outp outn strongarm
.control
set num_threads=1
save v(outp) v(outn)
let lo = -0.025
let hi = 0.025
let n = 0
while n < 12
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 0.05n 150n
  let dec = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if dec > 0
    let hi = mid
  else
    let lo = mid
  end
  echo "step $&n vd $&mid dec $&dec"
  destroy all
  let n = n + 1
end
let vos_mv = (lo + hi)/2*1000
echo "vos_mv = $&vos_mv"
.endc
.end
