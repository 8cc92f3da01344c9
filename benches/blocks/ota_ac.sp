* blk_ota: ota_fc open-loop AC at its operating point, bias from the bias cell (IREF = 10 uA)
* Differential loop broken for AC at the inputs: DC unity feedback through 1 GH inductors (OUTP to
* INN, OUTN to INP), AC drive through 1 F from ideal sources. The CM loop is closed for DC by an
* ideal continuous-time fixture CMC = VBCM + kcm (vocm - VCM) through 1 GH and broken for AC by 1 F
* to vcmac; kcm = 0.5 is an upper bound of the SC CMFB's divider Cc/(Cc + Cs + Cgate) (about 0.3),
* so the CM margin printed is the pessimistic one.
* Runs: (1) 1 pF per side: a0_db gbw_mhz pm_deg (unity feedback), pm_b037_deg (loop gain 0.37 A,
* OTA1's feedback factor), cin_ff (input capacitance), pmcm_deg; (2) 1.5 pF per side: pm_b08_deg (loop gain 0.8 A, OTA2);
* (3) calibration load 0.3 pF per side, open loop: gbw_cal_mhz, a_eff (A0 (1 - exp(-w_u t / A0)),
* t = 700 ns) and pmcm_cal_deg.
.param vcm={vdd/2} kcm=0.5
vdd vdd 0 {vdd}
vss vss 0 0
* the OTA's own supply current through vddo
vddo vddo vdd 0
iref vdd iref 10u
rref vdd iref 10meg
xb vdd vss iref vbn vbnc vbp vbpc vbcm vbd bias
xo vddo vss inp inn outp outn cmc trp trn vbn vbnc vbp vbpc ota_fc
vcm vcm 0 {vcm}
lfp outn inp 1e9
lfn outp inn 1e9
cip inp acp 1
cin inn acn 1
vacp acp vcm dc 0 ac 0.5
vacn acn vcm dc 0 ac -0.5
ecm cmx 0 vol='v(vbcm) + kcm*((v(outp)+v(outn))/2 - v(vcm))'
lcm cmx cmc 1e9
ccm cmc cmac 1
vcmac cmac 0 dc 0 ac 0
clp outp 0 1p
cln outn 0 1p
.control
set num_threads=1
op
let idd_ua = -i(vddo)*1e6
let cm_err_mv = ((v(outp)+v(outn))/2 - v(vcm))*1e3
let cmc_minus_vbcm_mv = (v(cmc) - v(vbcm))*1e3
print idd_ua cm_err_mv cmc_minus_vbcm_mv
* ---- (1) 1 pF per side, differential
ac dec 40 1e3 1e10
let ad = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb = db(ad)
let aph = 180/pi*cph(ad)
meas ac a0_db find adb at=1e3
meas ac f_u when adb=0
meas ac ph_u find aph when adb=0
let gbw_mhz = f_u/1e6
let pm_deg = ph_u + 180
print gbw_mhz pm_deg
let t37db = adb + db(0.37)
meas ac f_37 when t37db=0
meas ac ph_37 find aph when t37db=0
let pm_b037_deg = ph_37 + 180
print pm_b037_deg
* The input's capacitance from its AC current at 1 MHz, the OTA's part of the virtual-ground
* parasitic. A device probe would not survive the extracted netlist's renumbering.
let cin_w = abs(imag(i(vacp)/v(inp)))/(2*pi*frequency)*1e15
meas ac cin_ff find cin_w at=1e6
* ---- (1) 1 pF per side, common mode
alter vacp ac = 0
alter vacn ac = 0
alter vcmac ac = 1
ac dec 40 1e3 1e10
let tcm = -0.5*(v(outp)+v(outn))/2/v(cmc)
let tdb = db(tcm)
let tph = 180/pi*cph(tcm)
meas ac fcm_u when tdb=0
meas ac phcm_u find tph when tdb=0
let pmcm_deg = phcm_u + 180
print pmcm_deg
* ---- (2) 1.5 pF per side, differential, loop gain 0.8 A
alter clp = 1.5e-12
alter cln = 1.5e-12
alter vacp ac = 0.5
alter vacn ac = -0.5
alter vcmac ac = 0
ac dec 40 1e3 1e10
let ad2 = (v(outp)-v(outn))/(v(inp)-v(inn))
let t8db = db(ad2) + db(0.8)
let aph2 = 180/pi*cph(ad2)
meas ac f_8 when t8db=0
meas ac ph_8 find aph2 when t8db=0
let pm_b08_deg = ph_8 + 180
print pm_b08_deg
* ---- (3) calibration load 0.3 pF per side
alter clp = 0.3e-12
alter cln = 0.3e-12
ac dec 40 1e3 1e10
let ad3 = (v(outp)-v(outn))/(v(inp)-v(inn))
let adb3 = db(ad3)
meas ac a0c_db find adb3 at=1e3
meas ac f_uc when adb3=0
let gbw_cal_mhz = f_uc/1e6
let a0c = 10^(a0c_db/20)
let a_eff = a0c*(1 - exp(-2*pi*f_uc*700e-9/a0c))
print gbw_cal_mhz a_eff
alter vacp ac = 0
alter vacn ac = 0
alter vcmac ac = 1
ac dec 40 1e3 1e10
let tcm3 = -0.5*(v(outp)+v(outn))/2/v(cmc)
let tdb3 = db(tcm3)
let tph3 = 180/pi*cph(tcm3)
meas ac fcm_c when tdb3=0
meas ac phcm_c find tph3 when tdb3=0
let pmcm_cal_deg = phcm_c + 180
print pmcm_cal_deg
.endc
.end
