* blk_lsb: input-referred trim step of one OTA with its own trim DAC and the bias cell
* OTA in unity feedback with an ideal CMFB as in ota_offset.sp, so V(OUTP) - V(OUTN) is the input-referred
* offset. The DAC sinks from TRN and TRP as in integ1. Run the temperature with --at temp=T.
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vddb vddb vdd 0
iref vddb iref 10u
rref vddb iref 10meg
xb vddb 0 iref vbn vbnc vbp vbpc vbcm vbd bias
xo vdd 0 inp inn outp outn cmc trp trn vbn vbnc vbp vbpc ota_fc
vcm vcm 0 {vcm}
vfp outn inp 0
vfn outp inn 0
ecm cmc 0 vol='v(vbcm) + 0.5*((v(outp)+v(outn))/2 - v(vcm))'

* the DAC returns through vdac, so that all it sinks is seen
xdac vdd dacgnd vbd d0 d1 d2 d3 d4 d5 half trn trp trimdac
vdac dacgnd 0 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vh half 0 0

.control
set num_threads=1

* code 0
op
let vv = v(vdd)
set vvs = "$&vv"
let vos = (v(outp) - v(outn))*1e3
set vos0 = "$&vos"

* code 31
alter vd0 dc = $vvs
alter vd1 dc = $vvs
alter vd2 dc = $vvs
alter vd3 dc = $vvs
alter vd4 dc = $vvs
op
let vos = (v(outp) - v(outn))*1e3
set vos31 = "$&vos"

* code 63
alter vd5 dc = $vvs
op
let vos = (v(outp) - v(outn))*1e3
set vos63 = "$&vos"

* code 32, with the supply currents
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
op
let vos32 = (v(outp) - v(outn))*1e3
let ibias_ua = -i(vddb)*1e6
let idac_ua = i(vdac)*1e6

* figures
let lsb31_mv = vos32 - $vos31
let lsb_mv = ($vos63 - $vos0)/63
let range_mv = ($vos63 - $vos0)/2
let step31_lsb = lsb31_mv/lsb_mv - 1
echo "lsb31_mv = $&lsb31_mv"
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "step31_lsb = $&step31_lsb"
echo "ibias_ua = $&ibias_ua"
echo "idac_ua = $&idac_ua"
.endc
.end
