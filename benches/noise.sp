* noise: integrated differential output noise, an ESTIMATE (ngspice has no periodic noise
* analysis, and its devices are silent in transient). Two parts, added in power by the post script:
*  1. .noise of the frozen charge-transfer configuration (P1, loops closed), integrated from 1 kHz
*     to 1 GHz at the output: the OTAs' and the closed switches' noise as the ADC's sampling
*     capacitor sees it (all of it folds into the sampled band);
*  2. kT/C of every sampling capacitor, 2 kT/C per side per transfer (sampling and delivery
*     switches), taken to the output through the filter's discrete-time noise gain from that
*     capacitor's injection point (benches/post/noise.py).
* Prints onoise_total (part 1, V rms) and, from the post script, vn_uvrms and its parts.
.include ../spice/wicfilt.spice
.include frozen.spice
.param lbrk=1e-12 cinj=1e-30
.control
set num_threads=1
* The noise analysis needs an AC input source; its value scales only the input-referred figure.
alter @vvcm[acmag] = 1
noise v(V2P,V2N) vvcm dec 20 1k 1g
setplot noise2
print onoise_total
.endc
.end
