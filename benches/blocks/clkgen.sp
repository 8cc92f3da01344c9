* clkgen: non-overlap, early lead, P1/P2 width match, HOLD and CAL parking, supply current
* CLK 5 MHz through 50 ohm with 1 ns edges. Loads: one sampbank and one sampbank2 (their real
* switch gates), signal ports on VCM. HOLD from 1.2 to 1.6 us: P, P-early low, Z high, PC running.
* CAL from 1.6 us: P low, Z high, the early phases and PC running. Times at vdd/2, third period.
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vcm vcm 0 {vcm}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clks clk 50
vhold hold 0 pwl(0 0 1.2u 0 1.201u {vdd} 1.6u {vdd} 1.601u 0)
vcal cal 0 pwl(0 0 1.6u 0 1.601u {vdd})
xck vddc 0 clk hold cal p1 p1b p2 p2b z1 z1b z2 z2b p1e p2e pc1 pc1b pc2 pc2b clkgen
xb1 vcm vcm vcm vcm vcm vcm vcm vcm vcm p1 p1b p2 p2b z1 z1b z2 z2b p1e p2e vdd 0 sampbank
xb2 vcm vcm vcm vcm vcm p1 p1b p2 p2b z1 z1b z2 z2b p1e p2e vdd 0 sampbank2
* CMFB phases: about 8 small tgates (0.2 pF), as an estimated load
cpc1 pc1 0 0.2p
cpc1b pc1b 0 0.2p
cpc2 pc2 0 0.2p
cpc2b pc2b 0 0.2p
.tran 0.05n 2.0u
.control
set num_threads=1
save v(vdd) v(p1) v(p2) v(p1e) v(p2e) v(pc1) v(pc2) v(p1b) v(z2) v(z2b) v(z1) i(vddc)
run
let vdd = mean(v(vdd))
let h = vdd/2
* P1 high 410-510 ns, P2 high 510-610 ns (CLK high 410-510 ns)
meas tran t1r when v(p1)=h rise=1 td=400n
meas tran t1f when v(p1)=h fall=1 td=400n
meas tran t2r when v(p2)=h rise=1 td=450n
meas tran t2f when v(p2)=h fall=1 td=450n
meas tran t2f0 when v(p2)=h fall=1 td=350n
meas tran t1r2 when v(p1)=h rise=1 td=550n
meas tran e1f when v(p1e)=h fall=1 td=400n
meas tran e2f when v(p2e)=h fall=1 td=450n
meas tran e1r when v(p1e)=h rise=1 td=400n
meas tran e2r when v(p2e)=h rise=1 td=450n
* bars: P1B against P1, Z2B against Z2 (both edges); P1 10-90 % rise time into the banks
meas tran b1f when v(p1b)=h fall=1 td=400n
meas tran b1r when v(p1b)=h rise=1 td=400n
meas tran b2f when v(z2b)=h fall=1 td=450n
meas tran b2r when v(z2b)=h rise=1 td=450n
meas tran z2r when v(z2)=h rise=1 td=450n
meas tran z2f when v(z2)=h fall=1 td=450n
let v10 = 0.1 * vdd
let v90 = 0.9 * vdd
meas tran r10 when v(p1)=v10 rise=1 td=400n
meas tran r90 when v(p1)=v90 rise=1 td=400n
let sk = vector(4)
let sk[0] = abs(b1f - t1r)
let sk[1] = abs(b1r - t1f)
let sk[2] = abs(b2f - z2r)
let sk[3] = abs(b2r - z2f)
* Z follows P in normal mode
let zp_skew_ns = 1e9 * max(abs(z2r - t2r), abs(z2f - t2f))
let bar_skew_ns = 1e9 * vecmax(sk)
let p1_rise_ns = 1e9 * (r90 - r10)
let gap_a = t2r - t1f
let gap_b = t1r - t2f0
let nonoverlap_ns = 1e9 * ((gap_a lt gap_b) * gap_a + (gap_a ge gap_b) * gap_b)
let la = t1f - e1f
let lb = t2f - e2f
let lead_ns = 1e9 * ((la lt lb) * la + (la ge lb) * lb)
let width_diff_ns = 1e9 * abs((t1f - t1r) - (t2f - t2r))
* the narrower phase, the time in which an integrator settles (the model's t_settle)
let wa = t1f - t1r
let wb = t2f - t2r
let width_ns = 1e9 * ((wa lt wb) * wa + (wa ge wb) * wb)
let ra = e1r - t1r
let rb = e2r - t2r
let erise_lag_ns = 1e9 * ((ra lt rb) * ra + (ra ge rb) * rb)
* HOLD = 1 from 1.2 to 1.6 us: bank phases below 0.1 vdd, Z above 0.9 vdd, CMFB phases full swing
meas tran bmax1 max v(p1) from=1.3u to=1.6u
meas tran bmax2 max v(p2) from=1.3u to=1.6u
meas tran bmax3 max v(p1e) from=1.3u to=1.6u
meas tran bmax4 max v(p2e) from=1.3u to=1.6u
meas tran c1max max v(pc1) from=1.3u to=1.6u
meas tran c1min min v(pc1) from=1.3u to=1.6u
meas tran c2max max v(pc2) from=1.3u to=1.6u
meas tran c2min min v(pc2) from=1.3u to=1.6u
meas tran zmin1 min v(z1) from=1.3u to=1.6u
meas tran zmin2 min v(z2) from=1.3u to=1.6u
let lo = 0.1 * vdd
let hi = 0.9 * vdd
let hold_ok = (bmax1 lt lo) * (bmax2 lt lo) * (bmax3 lt lo) * (bmax4 lt lo) * (c1max gt hi) * (c1min lt lo) * (c2max gt hi) * (c2min lt lo) * (zmin1 gt hi) * (zmin2 gt hi)
* CAL = 1 from 1.6 us: P low, Z high, early phases full swing
meas tran cmax1 max v(p1) from=1.7u to=2.0u
meas tran cmax2 max v(p2) from=1.7u to=2.0u
meas tran czmin1 min v(z1) from=1.7u to=2.0u
meas tran czmin2 min v(z2) from=1.7u to=2.0u
meas tran cemax1 max v(p1e) from=1.7u to=2.0u
meas tran cemin1 min v(p1e) from=1.7u to=2.0u
meas tran cemax2 max v(p2e) from=1.7u to=2.0u
meas tran cemin2 min v(p2e) from=1.7u to=2.0u
let cal_ok = (cmax1 lt lo) * (cmax2 lt lo) * (czmin1 gt hi) * (czmin2 gt hi) * (cemax1 gt hi) * (cemin1 lt lo) * (cemax2 gt hi) * (cemin2 lt lo)
* the normal-mode result is void if any edge measure failed (a failed .meas keeps its old value)
let ok = (t1r gt 400e-9) * (t1f gt t1r) * (t2r gt t1f) * (t2f gt t2r) * (t1r2 gt t2f) * (t2f0 gt 300e-9) * (e1f gt 400e-9) * (e2f gt 450e-9)
if ok eq 0
  let nonoverlap_ns = -1
  let lead_ns = -1
  let width_diff_ns = 99
  let width_ns = -1
end
meas tran iavg avg i(vddc) from=410n to=810n
let idd_ua = -1e6 * iavg
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "lead_ns = $&lead_ns"
echo "width_diff_ns = $&width_diff_ns"
echo "width_ns = $&width_ns"
echo "erise_lag_ns = $&erise_lag_ns"
echo "bar_skew_ns = $&bar_skew_ns"
echo "p1_rise_ns = $&p1_rise_ns"
echo "hold_ok = $&hold_ok"
echo "cal_ok = $&cal_ok"
echo "zp_skew_ns = $&zp_skew_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
