* ota: the drawn OTA's differential phase margin at OTA1's feedback factor, open loop at its operating point
* Bias from the bias cell's schematic (IREF = 10 uA). The loop is closed for DC through 1 GH from
* each output to the opposite input and broken for AC by 1 F from ideal sources; the CM loop is an
* ideal fixture CMC = VBCM + 0.5 (vocm - VCM), as in blk_ota. The loop gain is 0.37 A with 1 pF
* per side.
.param vcm={vdd/2} kcm=0.5
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
rref vdd iref 10meg
.include ../build/netlist/bias.spice
xb vdd vss iref vbn vbnc vbp vbpc vbcm vbd bias
xo vdd vss inp inn outp outn cmc trp trn vbn vbnc vbp vbpc ota_fc
vcm vcm 0 {vcm}
lfp outn inp 1e9
lfn outp inn 1e9
cip inp acp 1
cin inn acn 1
vacp acp vcm dc 0 ac 0.5
vacn acn vcm dc 0 ac -0.5
ecm cmx 0 vol='v(vbcm) + kcm*((v(outp)+v(outn))/2 - v(vcm))'
lcm cmx cmc 1e9
ccm cmc 0 1
clp outp 0 1p
cln outn 0 1p
.control
set num_threads=1
op
ac dec 40 1e3 1e10
let ad = (v(outp)-v(outn))/(v(inp)-v(inn))
let t37db = db(ad) + db(0.37)
let aph = 180/pi*cph(ad)
meas ac f_37 when t37db=0
meas ac ph_37 find aph when t37db=0
let pm1_deg = ph_37 + 180
print pm1_deg
.endc
.end
