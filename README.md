# wicfilt

wicfilt is analog IP for SKY130: a double-sampled, fully differential switched-capacitor lowpass
biquad (an LDI resonator, -3 dB at 500 kHz, Q 0.707) that samples at 10 MHz from a 5 MHz clock and
trims its own OTA offsets at power-up, so that its differential output offset is within +-1 mV.
It is the anti-alias and channel filter between a bridge front end and an ADC, and it runs from
1.7 to 1.9 V and from -40 to 85 C. Every analog block is on transistors, the calibration logic
runs in the loop, and the first integrator's capacitor banks are drawn, extracted and simulated in
place. A real-number model of the filter, the logic's own bench and its flow through OpenROAD,
and a datasheet (doc/datasheet.md) complete it; what is still open is on signoff/pending.

```
          CLK 5 MHz --> clkgen --> P1 P2 (signal plates), Z1 Z2 (VCM plates), P1E P2E (right plates),
                                   PC1 PC2 (CMFBs)                                                 |
 INP/INN -200R-> sampbank (C1, C3, CQ; sets A and B) -> OTA1 -> V1 -> sampbank2 (C2) -> OTA2 -> OUTP/OUTN
                   ^   drawn, extracted                   | CA                          | CB    (1 pF/side)
                   +----------------- V2 -----------------+-----------------------------+
         trimdac1 -> OTA1 folding nodes     trimdac2 -> OTA2 folding nodes
         cmfb_sc (SC, A/B) on each OTA      bias <-- IREF 10 uA --> every bias voltage, and VBD from
                                                                    a replica of the OTA input pair
         V1 or V2 --> comparator mux (tgsw) --> strongarm --> cmp --> wicfilt_cal (SystemVerilog SAR,
                                                                     in ngspice by d_cosim/Icarus)
                                                                     --> trim codes, modes, CAL_DONE
```

During the power-up calibration both banks keep switching with every left plate on VCM, and each
OTA's virtual ground is left free. The search therefore trims each OTA's own offset together with
the offset that its bank's switch injection leaves in normal mode (wicfilt blocks, section 3).

## Results

The last .ci/run on a clean clone (commit be8ea2e, 8 cores) ended SIGNOFF PASS for both
configurations, signoff/wicfilt.toml and signoff/sampbank.toml, and gave the table below, as
signoff prints it. Every transistor figure is from the whole filter on transistors with the first
integrator's banks (sampbank) simulated from their extracted layout (Magic, capacitance only);
signoff's table says "on the schematic" because the other cells are schematics. The model rows
come from the real-number model with its parameters from block benches at the same corner, and
the last six rows from the logic in Icarus and through the stock OpenROAD flow. The drawn bank
alone (signoff/sampbank.toml) is DRC and LVS clean, and its image is -90.9 dBc at tt, -91.3 at ss
and -89.6 at ff (extracted layout), with 0 fF between the extracted capacitances of its two sides. The noise stretch row is missed; it gates nothing.
The open items of the project's own list are in signoff/pending, and the datasheet
(doc/datasheet.md) gives every row at each corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 100 kHz gain of the whole filter after its own power-up calibration, transistors | at least -0.25, at most 0.25 | -0.068928 | dB | tt_027C_1v80 | -0.068928 | -0.068928 | met on the schematic |
| 100 kHz, 1 Vppd passband gain, transistors | at least -0.25, at most 0.25 | -0.075144 | dB | ff_085C_1v90 | -0.075144 | -0.064134 | met on the schematic |
| differential output offset after the power-up trim, input shorted, transistors | at least -1, at most 1 | 0.0014147 | mV | ss_n40C_1v70 | 9.0765e-05 | 0.0014147 | met on the schematic |
| differential output offset after the power-up trim, every sample of the mismatch run, transistors | at least -1, at most 1 | 0.21397 | mV | tt_027C_1v80 sample 1 | -0.17495 | 0.21397 | met on the schematic |
| clock cycles from the start of calibration to its end, transistors | at most 256 | 125.01 | cycles | ss_n40C_1v70 | 125.01 | 125.01 | met on the schematic |
| supply at 90% to bias currents within 2% and both OTA output common modes within 20 mV of final, transistors | at most 10 | 2.3116 | us | ss_n40C_1v70 | 2.0233 | 2.3116 | met on the schematic |
| image at f_clk - f_in for a 100 kHz 1 Vppd input, transistors with the drawn bank extracted | at most -46 | -108.02 | dBc | ff_085C_1v90 | -115.02 | -108.02 | met on the schematic |
| image at f_clk - f_in, stretch, transistors with the drawn bank extracted | at most -56 | -108.02 | dBc | ff_085C_1v90 | -115.02 | -108.02 | met on the schematic (stretch) |
| worst image over 200 model draws of the kit's capacitor matching plus the extracted asymmetry | at most -46 | -92.471 | dBc | ff_085C_1v90 | -92.938 | -92.471 | met on the schematic |
| worst image over 200 model draws, stretch | at most -56 | -92.471 | dBc | ff_085C_1v90 | -92.938 | -92.471 | met on the schematic (stretch) |
| -3 dB frequency from transient tones, transistors | at least 475, at most 525 | 496.05 | kHz | ff_085C_1v90 | 496.05 | 497.25 | met on the schematic |
| THD at 1 Vppd and 100 kHz, transistors | at most -60 | -82.928 | dBc | ss_n40C_1v70 | -98.428 | -82.928 | met on the schematic |
| OTA1 differential loop phase margin in its integrator, transistors | at least 60 | 90.073 | deg | ff_085C_1v90 | 90.073 | 96.113 | met on the schematic |
| OTA2 differential loop phase margin in its integrator, transistors | at least 60 | 79.848 | deg | ss_n40C_1v70 | 79.848 | 85.76 | met on the schematic |
| OTA1 common-mode feedback loop phase margin, transistors | at least 45 | 82.74 | deg | tt_027C_1v80 | 82.74 | 85.241 | met on the schematic |
| OTA2 common-mode feedback loop phase margin, transistors | at least 45 | 74.04 | deg | ss_n40C_1v70 | 74.04 | 84.421 | met on the schematic |
| average supply power in normal operation from a transient, transistors | at most 2 | 0.54428 | mW | tt_027C_1v80 | 0.54428 | 0.54428 | met on the schematic |
| \|model - transistors\| / transistors of the -3 dB frequency, at the same corner | at most 3 | 0.23717 | % | ss_n40C_1v70 | 0.1144 | 0.23717 | met on the schematic |
| integrated differential output noise, an estimate from .noise and kT/C, labelled as such | at most 150 | 240.66 | uVrms | ff_085C_1v90 | 179.09 | 240.66 | missed on the schematic (stretch) |
| failed checks of the self-checking calibration bench | at most 0 | 0 | count | tt_027C_1v80 | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 | count | tt_027C_1v80 | 0 | 0 | met |
| violations of the routed calibration logic | at most 0 | 0 | count | tt_027C_1v80 | 0 | 0 | met |
| worst setup slack at the slow corner, 5% derate | at least 0 | 18.841 | ns | tt_027C_1v80 | 18.841 | 18.841 | met |
| worst hold slack at the slow corner, 5% derate | at least 0 | 0.5792 | ns | tt_027C_1v80 | 0.5792 | 0.5792 | met |
| worst setup slack at the fast corner, 5% derate | at least 0 | 19.531 | ns | tt_027C_1v80 | 19.531 | 19.531 | met |
| worst hold slack at the fast corner, 5% derate | at least 0 | 0.1086 | ns | tt_027C_1v80 | 0.1086 | 0.1086 | met |

## Use

    make run        # builds the netlists, the layout and the logic, then the power-up bench at tt
                    # (about 16 minutes of one core: the run bench took 916 CPU-seconds
                    # in the clean-clone CI run of be8ea2e)
    make test       # builds, runs the project's own tests and both sign-off configurations,
                    # then prints signoff/pending (39 minutes on 8 cores and 224
                    # CPU-minutes in the clean-clone CI run of be8ea2e)
    make layout     # draws the bank (build/layout/sampbank.gds); make layout-png redraws its picture
    make crossings  # records outside CI: make crossings, mc, powerup and replay (doc/ has their tables)
    make datasheet  # the datasheet's tables and plots from the last sign-off run and make mc

The project needs its sign-off tool, `signoff` (`signoff help`), besides ngspice (with d_cosim and
its Icarus bridge), xschem, Icarus Verilog, Magic, netgen, KLayout, OpenROAD with Yosys and the
OpenROAD flow scripts ($FLOW_HOME), and the SKY130 kit under $PDK_ROOT. The datasheet's plots need
matplotlib (requirements-doc.txt). The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

## Layout of the project

- xschem/: the leaf cells (schematics and symbols), netlisted by the Makefile to build/netlist/.
- spice/: the levels above them, hand-written: integ1, integ2, wicfilt (the top, with its analog
  core wicfilt_core). The core's netlist is wicfilt_loops, whose loop break nodes are ports:
  wicfilt_core joins them, and the open-loop benches (benches/openloop.spice) cut them.
- layout/: the Magic script that draws sampbank.
- rtl/: the calibration logic (wicfilt_cal.sv) and its d_cosim wrapper.
- model/: the real-number model (wicfilt_model.sv) and the coefficient derivation.
- flow/: the logic through the stock OpenROAD flow for sky130hd (run.tcl, config.mk, the SDC).
- benches/: the decks of the locked rows (run, tone, tones, cal, stab, noise, bank), the model's
  command bench (benches/model/), the logic benches (benches/logic/), their fixtures and
  measurement scripts (benches/post/), the block benches used for sizing (benches/blocks/), and
  the records outside CI (benches/records.toml).
- signoff/: the two sign-off configurations (wicfilt of kind models, sampbank of kind analog), the
  locked limits (copies) and the pending list.
- tests/: the project's own tests (measurement code, the search logic, the model's known answers)
  and planted faults.
- doc/: blocks.md (derivations, ports, sizing), design-notes.md (failures and fixes),
  design_review.rst (the review findings and what answers each), ci-times.md, and the record
  tables crossings.md, powerup.md and replay.md.
