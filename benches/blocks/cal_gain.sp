* cal_gain: each OTA's integration gain in the calibration configuration
* Both integrators as the search leaves them: banks switching with their left plates on VCM, the
* feedback open, mid-scale codes, the comparator mux on the OTA under test, the other OTA's outputs
* shorted. At t0 the CMFB refresh is parked and the OTA under test integrates open loop for 1100 ns.
* An ideal vos/2 in series with each input of that OTA, +-vos in two runs, gives
* A_eff = output difference / (2 vos). vin*_uv is the peak-to-peak excursion of its inputs meanwhile.
.include ../../spice/wicfilt.spice
.include ../openloop.spice
.param vos=0.2m s1=1 s2=-1 t0=3u
* four long transients of the whole filter, so KLU as in the bench fixture
.options klu
.include ../calconfig.spice
.tran 1n 4.2u 0 1n
.control
set num_threads=1
* OTA1, +vos and -vos
run
let d1 = v(V1P) - v(V1N)
let g1 = v(G1P) - v(G1N)
meas tran va1 find d1 at=4.1u
meas tran vg1 max g1 from=3.0u to=4.1u
meas tran vh1 min g1 from=3.0u to=4.1u
alterparam vos=-0.2m
reset
run
let d1 = v(V1P) - v(V1N)
meas tran vb1 find d1 at=4.1u
let a_eff1 = (tran1.va1 - tran2.vb1) / 0.4m
let vin1_uv = 1e6 * (tran1.vg1 - tran1.vh1)
print a_eff1 vin1_uv
* OTA2
alterparam vos=0.2m
alterparam s1=-1
alterparam s2=1
reset
run
let d2 = v(V2P) - v(V2N)
let g2 = v(G2P) - v(G2N)
meas tran va2 find d2 at=4.1u
meas tran vg2 max g2 from=3.0u to=4.1u
meas tran vh2 min g2 from=3.0u to=4.1u
alterparam vos=-0.2m
reset
run
let d2 = v(V2P) - v(V2N)
meas tran vb2 find d2 at=4.1u
let a_eff2 = (tran3.va2 - tran4.vb2) / 0.4m
let vin2_uv = 1e6 * (tran3.vg2 - tran3.vh2)
print a_eff2 vin2_uv
.endc
.end
