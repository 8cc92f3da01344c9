* tgate on-resistance over VCM +-0.35 V (design review R6): DC sweep of the switch node
* A small current is pushed through the closed gate; Ron = dV/dI at each common-mode level.
* Sizes as the banks use them. Prints ron_max (ohm) over the sweep, and ron at VCM.
.param vcm={vdd/2}
vdd vdd 0 {vdd}
vc c 0 {vdd}
vcb cb 0 0
va a 0 {vcm}
ib a b 0
xs b a c cb vdd 0 tgate W=2 L=0.35
rl b 0 1e12
.control
set num_threads=1
let k = 0
let vlist = vector(15)
dc va 0.5 1.3 0.05
* Ron from a 1 uA test current, by superposition: run at 0 and at 1 uA.
let v0 = v(b)
alter ib dc = 1e-6
dc va 0.5 1.3 0.05
let ron = (dc2.v(b) - dc1.v(b)) / 1e-6
meas dc ron_max max ron from=0.55 to=1.25
meas dc ron_mid find ron at=0.9
.endc
.end
