# wicfilt datasheet

wicfilt is a second-order switched-capacitor lowpass filter for SKY130, meant to sit between a
bridge front end and an ADC. It is fully differential and double-sampled: a 5 MHz clock gives
10 MHz sampling, because each capacitor set samples on one clock phase and delivers on the other.
Its response is Butterworth (-3 dB at 500 kHz, Q 0.707, 0 dB at DC). At power-up it trims the input
offsets of both of its OTAs by itself, so that its differential output offset is within +-1 mV.
It runs from 1.7 to 1.9 V and from -40 to 85 C, and takes about 0.54 mW at 1.8 V.

Every figure below names the run that made it and its source. "Transistors" means the whole filter
on transistors (schematics of the leaf cells) with the first integrator's capacitor banks simulated
from their extracted layout. "Model" means the real-number SystemVerilog model with its parameters
taken from block benches at the same corner.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INN | analog in | differential input about VCM, 1 Vppd full scale; sampled by 0.37 pF per side and set |
| OUTP, OUTN | analog out | differential output about VCM, held for the ADC during each phase; up to 1 pF per side |
| VCM | analog in | common-mode reference, VDD/2 |
| IREF | analog in | 10 uA bias reference current into the pin |
| CLK | digital in | 5 MHz clock, 50 % duty; both edges start a phase |
| RST_N | digital in | active-low reset; its release starts the calibration |
| CAL_EN | digital in | 1 at the release of RST_N: calibrate; 0: bypass with mid-scale trim codes |
| CAL_DONE | digital out | 1 once the filter is in normal operation |

## Modes

| mode | entered by | what the filter does |
|---|---|---|
| reset | RST_N low | integrators reset, banks parked, trim codes at mid-scale (100000) |
| calibration | RST_N rises with CAL_EN = 1 | input shorted inside the IP, feedback opened, each OTA trimmed in turn by a 6-bit successive-approximation search |
| normal | end of calibration, or RST_N rises with CAL_EN = 0 | lowpass filter, codes held, CAL_DONE = 1 |

The bypass (CAL_EN = 0) is a test mode. It leaves the untrimmed offset at the output, which is
quoted below as the offset before trim.

## Power-up sequence

The supply must ramp with IREF and CLK running, and RST_N must rise afterwards. Nothing else about
the order is assumed. The logic's reset acts without a clock, and its release is synchronised to
CLK, so RST_N may rise as early as the supply reaches 90 % and CLK may start after RST_N has risen
(wicfilt power-up order: the same trim codes in both cases at tt, ss and ff).

After the release the filter waits 24 clock periods for its bias and common modes to settle, then
trims OTA1 and OTA2 one bit at a time, and raises CAL_DONE 125 clock periods (25 us) after RST_N
rose. The input need not be quiet during calibration, because it is disconnected inside the IP.
The output is not valid before CAL_DONE rises.

<!-- figures: begin -->
<!-- figures: end -->

## Offset before and after trim

<!-- offset: begin -->
<!-- offset: end -->

![Offset before and after trim](datasheet-offset.png)

## Response and image

![Magnitude response](datasheet-response.png)

![Image over the model's draws](datasheet-image.png)

## Layout

The first integrator's two capacitor sets and their switches are drawn as one common-centroid
array with a ring of dummy units (Magic, layout/sampbank.tcl). DRC and LVS are clean, and the
extracted netlist is simulated in place in every transistor figure above.

![sampbank layout](sampbank-layout.png)
