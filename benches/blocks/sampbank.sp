* sampbank + sampbank2: charge delivered per path, in units of one MIM unit, with its sign
* clkgen drives both banks (5 MHz CLK through 50 ohm, 1 ns edges). Fixtures: the virtual grounds
* VGP/VGN (bank 1) and VG2P/VG2N (bank 2) are held at VCM by voltage sources; each source's current
* charges a 10 pF meter capacitor, whose voltage step between two settled instants is the charge
* (.meas integ of the source current over the switching spikes was off by 0.5-1 % under mismatch).
* A DC differential input of 0.2 V (+-0.1 V about VCM) is applied to one source pair at a time
* (INP/INN; FBP/FBN; V1P/V1N, which feeds both CQ and C2), the others on VCM.
* Set A samples on P1 (410-512 ns) and delivers on P2 (515-612 ns): the charge is read from
* 460 ns (set B's delivery on P1 settled) to 600 ns (set A's delivery settled, before P2E opens).
* k = (Q into VGP - Q into VGN) / (0.2 V x Cu), less the same figure with every input on VCM, where Cu
* is one unit (cap_mim_m3_1 5 x 5 um) measured in this run. Expected: k_c1 = +7 (C1 crossed),
* k_c3 = -7, k_cq = -6 (uncrossed), k_c2 = +4 (crossed, into OTA2's VG2N).
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clks clk 50
vhold hold 0 0
vcal cal 0 0
xck vdd 0 clk hold cal p1 p1b p2 p2b z1 z1b z2 z2b p1e p2e pc1 pc1b pc2 pc2b clkgen
cpc1 pc1 0 0.2p
cpc1b pc1b 0 0.2p
cpc2 pc2 0 0.2p
cpc2b pc2b 0 0.2p
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vfbp fbp 0 {vcm}
vfbn fbn 0 {vcm}
v1p v1p 0 {vcm}
v1n v1n 0 {vcm}
* virtual grounds: ideal sources at VCM; each source's current is copied (F, gain 1) into a 10 pF
* charge meter (1 Gohm sets its DC point only: 10 ms against a 0.14 us reading)
vgp vgp 0 {vcm}
vgn vgn 0 {vcm}
vg2p vg2p 0 {vcm}
vg2n vg2n 0 {vcm}
fgp 0 ogp vgp 1
cgp ogp 0 10p
rgp ogp 0 1g
fgn 0 ogn vgn 1
cgn ogn 0 10p
rgn ogn 0 1g
fg2p 0 og2p vg2p 1
cg2p og2p 0 10p
rg2p og2p 0 1g
fg2n 0 og2n vg2n 1
cg2n og2n 0 10p
rg2n og2n 0 1g
xb1 inp inn fbp fbn v1p v1n vgp vgn vcm p1 p1b p2 p2b z1 z1b z2 z2b p1e p2e vdd 0 sampbank
xb2 v1p v1n vg2p vg2n vcm p1 p1b p2 p2b z1 z1b z2 z2b p1e p2e vdd 0 sampbank2
* reference unit: a 1 V step (20 ns ramp) on one unit, its charge read the same way, gives Cu here
vref ref 0 pwl(0 0 40n 0 60n 1)
xcref ref vgr sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
vgr vgr 0 0
fgr 0 ogr vgr 1
cgr ogr 0 10p
rgr ogr 0 1g
.tran 0.1n 600n
.control
set num_threads=1
save v(vdd) v(ogp) v(ogn) v(og2p) v(og2n) v(ogr) v(p1) v(p2)
let dv = 0.1
* run 1: every input on VCM (baseline: injection and clock feedthrough)
run
let vc = mean(v(vdd)) / 2
let vhi = vc + dv
let vlo = vc - dv
set vc = "$&vc"
set vhi = "$&vhi"
set vlo = "$&vlo"
* the narrower of P1 (210-312 ns) and P2 (312-412 ns) at half the supply, the time in which an
* integrator settles (the model's t_settle)
meas tran p1r when v(p1)=$vc rise=1 td=200n
meas tran p1f when v(p1)=$vc fall=1 td=250n
meas tran p2r when v(p2)=$vc rise=1 td=250n
meas tran p2f when v(p2)=$vc fall=1 td=350n
let wa = p1f - p1r
let wb = p2f - p2r
let width_ns = 1e9 * ((wa lt wb) * wa + (wa ge wb) * wb)
meas tran ur0 find v(ogr) at=30n
meas tran ur1 find v(ogr) at=90n
let cu = 10e-12 * (ur1 - ur0)
meas tran q0pa find v(ogp) at=460n
meas tran q0pb find v(ogp) at=600n
let q0p = 10e-12 * (q0pb - q0pa)
meas tran q0na find v(ogn) at=460n
meas tran q0nb find v(ogn) at=600n
let q0n = 10e-12 * (q0nb - q0na)
meas tran q02pa find v(og2p) at=460n
meas tran q02pb find v(og2p) at=600n
let q02p = 10e-12 * (q02pb - q02pa)
meas tran q02na find v(og2n) at=460n
meas tran q02nb find v(og2n) at=600n
let q02n = 10e-12 * (q02nb - q02na)
let q0 = q0p - q0n
let q02 = q02p - q02n
* run 2: INP - INN = +0.2 V
alter vinp dc = $vhi
alter vinn dc = $vlo
run
meas tran q1pa find v(ogp) at=460n
meas tran q1pb find v(ogp) at=600n
let q1p = 10e-12 * (q1pb - q1pa)
meas tran q1na find v(ogn) at=460n
meas tran q1nb find v(ogn) at=600n
let q1n = 10e-12 * (q1nb - q1na)
let k_c1 = (q1p - q1n - tran1.q0) / (2 * tran1.dv * tran1.cu)
set k_c1 = "$&k_c1"
alter vinp dc = $vc
alter vinn dc = $vc
* run 3: FBP - FBN = +0.2 V
alter vfbp dc = $vhi
alter vfbn dc = $vlo
run
meas tran q3pa find v(ogp) at=460n
meas tran q3pb find v(ogp) at=600n
let q3p = 10e-12 * (q3pb - q3pa)
meas tran q3na find v(ogn) at=460n
meas tran q3nb find v(ogn) at=600n
let q3n = 10e-12 * (q3nb - q3na)
let k_c3 = (q3p - q3n - tran1.q0) / (2 * tran1.dv * tran1.cu)
set k_c3 = "$&k_c3"
alter vfbp dc = $vc
alter vfbn dc = $vc
* run 4: V1P - V1N = +0.2 V (CQ into bank 1, C2 into bank 2)
alter v1p dc = $vhi
alter v1n dc = $vlo
run
meas tran qqpa find v(ogp) at=460n
meas tran qqpb find v(ogp) at=600n
let qqp = 10e-12 * (qqpb - qqpa)
meas tran qqna find v(ogn) at=460n
meas tran qqnb find v(ogn) at=600n
let qqn = 10e-12 * (qqnb - qqna)
meas tran q2pa find v(og2p) at=460n
meas tran q2pb find v(og2p) at=600n
let q2p = 10e-12 * (q2pb - q2pa)
meas tran q2na find v(og2n) at=460n
meas tran q2nb find v(og2n) at=600n
let q2n = 10e-12 * (q2nb - q2na)
let k_cq = (qqp - qqn - tran1.q0) / (2 * tran1.dv * tran1.cu)
let k_c2 = (q2p - q2n - tran1.q02) / (2 * tran1.dv * tran1.cu)
let cu_ff = tran1.cu * 1e15
let q0_fc = tran1.q0 * 1e15
* q0, q02: differential charge into each bank's virtual ground per phase with every input on VCM
* (switch injection and feedthrough; zero at nominal, set by mismatch; one set's phase only). At rest
* integrator 2 forces C2 V1 = -q02 and integrator 1 then C3 V2 = q0 - CQ V1, so the untrimmed output
* offset is V2 = (q0 + (CQ/C2) q02) / C3, CQ/C2 = 1.5, C3 = 7 units.
let q02_fc = tran1.q02 * 1e15
let vos_inj_mv = 1e3 * (tran1.q0 + 1.5 * tran1.q02) / (7 * tran1.cu)
echo "cu_ff = $&cu_ff"
echo "q0_fc = $&q0_fc"
echo "q02_fc = $&q02_fc"
echo "vos_inj_mv = $&vos_inj_mv"
echo "width_ns = $&tran1.width_ns"
echo "k_c1 = $k_c1"
echo "k_c3 = $k_c3"
echo "k_cq = $&k_cq"
echo "k_c2 = $&k_c2"
.endc
.end
