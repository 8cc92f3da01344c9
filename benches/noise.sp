* noise: integrated differential output noise, an estimate
* ngspice has no periodic noise analysis and its devices are silent in transient, so the figure
* is .noise of the frozen P1 configuration plus kT/C through the discrete-time noise gains
* (benches/post/noise.py), added in power.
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
