* blk_bias: bias cell operating point (IREF = 10 uA with 10 Mohm) and start-up from a supply ramp
* The OTA gates are the cell's real load: two ota_fc (both OTAs) hang on VBN, VBNC, VBP, VBPC with
* their inputs at VCM and CMC on VBCM; two trimdac cells at mid-scale (code 32, HALF off) load VBD with
* their real gates and drive the OTAs' folding nodes as in the filter.
* startup_us: time from the supply at 90% until every output is within 2% of its final value.
.param vcm={vdd/2}
vdd vdd 0 pwl(0 0 1u {vdd})
* the bias cell's own supply current through vddb
vddb vddb vdd 0
* IREF is drawn from vddb too, so ibias_ua is the whole bias network (IREF included)
iref vddb iref 10u
rref vddb iref 10meg
xb vddb 0 iref vbn vbnc vbp vbpc vbcm vbd bias
ecm vcm 0 vdd 0 0.5
* OTA1's supply current is the sum of its two top sources
vdo1 vdd vdo1 0
xo1 vdo1 0 vcm vcm o1p o1n vbcm t1p t1n vbn vbnc vbp vbpc ota_fc
xo2 vdd 0 vcm vcm o2p o2n vbcm t2p t2n vbn vbnc vbp vbpc ota_fc
xd1 vdd 0 vbd 0 0 0 0 0 vdd 0 t1n t1p trimdac
xd2 vdd 0 vbd 0 0 0 0 0 vdd 0 t2n t2p trimdac
.save v(vbn) v(vbnc) v(vbp) v(vbpc) v(vbcm) v(vbd) i(vddb)
.save i(vdo1) @m.xb.xmd0.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
tran 2n 6u
let ibias = -i(vddb)
meas tran ibias_avg avg ibias from=5u to=6u
let ibias_ua = ibias_avg*1e6
print ibias_ua
meas tran vbn find v(vbn) at=6u
meas tran vbnc find v(vbnc) at=6u
meas tran vbp find v(vbp) at=6u
meas tran vbpc find v(vbpc) at=6u
meas tran vbcm find v(vbcm) at=6u
meas tran vbd find v(vbd) at=6u
* currents that matter downstream: an OTA top source, one unit of the VBD diode (= a DAC unit).
* The drawn OTA's devices are renumbered in its extraction, so its current is read at its supply.
let itop = i(vdo1)/2
let ivbd = @m.xb.xmd0.msky130_fd_pr__nfet_01v8[id]
meas tran itop_f find itop at=6u
meas tran ivbd_f find ivbd at=6u
let iu_na = ivbd_f*1e9
let itop_ua = itop_f*1e6
print iu_na itop_ua
let e1 = abs(v(vbn)/vbn - 1)
let e2 = abs(itop/itop_f - 1)
let e3 = abs(ivbd/ivbd_f - 1)
let e4 = abs(v(vbcm)/vbcm - 1)
let e5 = abs(v(vbnc)/vbnc - 1)
let e6 = abs(v(vbpc)/vbpc - 1)
* elementwise maximum: (a + b + |a - b|)/2
let m12 = (e1+e2+abs(e1-e2))/2
let m34 = (e3+e4+abs(e3-e4))/2
let m56 = (e5+e6+abs(e5-e6))/2
let m14 = (m12+m34+abs(m12-m34))/2
let emax = (m14+m56+abs(m14-m56))/2
meas tran t_last when emax=0.02 fall=last
let startup_us = (t_last - 0.9u)*1e6
print startup_us
.endc
.end
