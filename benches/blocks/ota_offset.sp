* blk_ota_os: input-referred offset of ota_fc in unity feedback (run with --samples for the sigma)
* Fixtures: OUTP to INN and OUTN to INP (unity feedback, ideal wires), common mode held by an
* ideal continuous-time CMFB on CMC (gain 0.5 from the output CM, the SC CMFB's divider);
* bias from the bias cell (IREF = 10 uA). vos_mv = V(OUTP) - V(OUTN) = input-referred offset
* within 1/A0 (A0 about 2700). Trim sign: a second operating point with an ideal 1 uA sink from TRP
* (fixture, as the trim DAC would) gives dvos_trp_mv, the input-referred shift per uA sunk from TRP.
.param vcm={vdd/2}
vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 10meg
xb vdd 0 iref vbn vbnc vbp vbpc vbcm vbd bias
xo vdd 0 inp inn outp outn cmc trp trn vbn vbnc vbp vbpc ota_fc
vcm vcm 0 {vcm}
vfp outn inp 0
vfn outp inn 0
itr trp 0 0
ecm cmc 0 vol='v(vbcm) + 0.5*((v(outp)+v(outn))/2 - v(vcm))'
.control
set num_threads=1
op
let vos_mv = (v(outp) - v(outn))*1e3
let cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
print vos_mv cm_mv
alter itr dc = 1e-6
op
let dvos_trp_mv = (v(outp) - v(outn))*1e3 - op1.vos_mv
print dvos_trp_mv
.endc
.end
