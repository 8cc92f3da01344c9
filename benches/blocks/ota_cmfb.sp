* blk_cmfb: ota_fc + cmfb_sc + bias in transient, 1 pF per side, OTA in unity feedback (fixture wires)
* Supply ramps 0 -> vdd in 1 us; phases from PULSE sources (5 MHz, 95 ns high, 1 ns edges, P2 100 ns later);
* HOLD = 0 until 5 us, then HOLD = 1 for 10 us (refresh parked, Cc alone holds the CM).
* cm_err_mv: output CM - VCM at 4.8-5.0 us; settle_us: supply at 90% to CM within 20 mV of that final;
* drift_mv: CM change from 5 us to 15 us with HOLD = 1.
.param vcm={vdd/2}
vdd vdd 0 pwl(0 0 1u {vdd})
vcmsrc vcm 0 {vcm}
iref vdd iref 10u
rref vdd iref 10meg
xb vdd 0 iref vbn vbnc vbp vbpc vbcm vbd bias
xo vdd 0 inp inn outp outn cmc trp trn vbn vbnc vbp vbpc ota_fc
vfp outn inp 0
vfn outp inn 0
xc vdd 0 outp outn cmc vcm vbcm p1 p1b p2 p2b hold cmfb_sc
vp1 p1 0 pulse(0 {vdd} 2n 1n 1n 94n 200n)
vp1b p1b 0 pulse({vdd} 0 2n 1n 1n 94n 200n)
vp2 p2 0 pulse(0 {vdd} 102n 1n 1n 94n 200n)
vp2b p2b 0 pulse({vdd} 0 102n 1n 1n 94n 200n)
vhold hold 0 pwl(0 0 5u 0 5.001u {vdd})
clp outp 0 1p
cln outn 0 1p
.save v(outp) v(outn) v(cmc) v(vcm) v(vbcm)
.control
set num_threads=1
tran 1n 15u
let cm = (v(outp)+v(outn))/2
meas tran cm_fin avg cm from=4.8u to=5u
meas tran vcm_fin avg v(vcm) from=4.8u to=5u
let cm_err_mv = (cm_fin - vcm_fin)*1e3
print cm_err_mv
let dev = abs(cm - cm_fin)
meas tran t_in when dev=0.02 fall=last from=0.9u to=5u
let settle_us = (t_in - 0.9u)*1e6
print settle_us
meas tran cm_end avg cm from=14.8u to=15u
let drift_mv = (cm_end - cm_fin)*1e3
print drift_mv
meas tran cmc_fin avg v(cmc) from=4.8u to=5u
meas tran vbcm_fin avg v(vbcm) from=4.8u to=5u
.endc
.end
