# wicfilt

wicfilt is analog IP for SKY130: a double-sampled, fully differential switched-capacitor lowpass
biquad (an LDI resonator, -3 dB at 500 kHz, Q 0.707) that samples at 10 MHz from a 5 MHz clock and
trims its own OTA offsets at power-up, so that its differential output offset is within +-1 mV.
It is the anti-alias and channel filter between a bridge front end and an ADC, and it runs from
1.7 to 1.9 V and from -40 to 85 C. Every analog block is on transistors, the calibration logic
runs in the loop, and the first integrator's capacitor banks are drawn, extracted and simulated in
place. The real-number model, the logic's own bench and flow, and the datasheet are still open
(signoff/pending lists each).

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
the offset that its bank's switch injection leaves in normal mode (doc/blocks.md, section 3).

## Results

@RESULTS@

## Use

    make run        # builds the netlists, the layout and the logic, then the power-up bench at tt
    make test       # builds, runs the project's own tests and both sign-off configurations,
                    # then prints signoff/pending
    make layout     # draws the bank (build/layout/sampbank.gds); make layout-png redraws its picture
    make crossings  # records outside CI: make crossings, powerup and replay (doc/ has their tables)

The project needs its sign-off tool, `signoff` (`signoff help`), besides ngspice (with d_cosim and
its Icarus bridge), xschem, Icarus Verilog, Magic, netgen, KLayout and the SKY130 kit under
$PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

## Layout of the project

- xschem/: the leaf cells (schematics and symbols), netlisted by the Makefile to build/netlist/.
- spice/: the levels above them, hand-written: integ1, integ2, wicfilt (the top, with its analog
  core wicfilt_core).
- layout/: the Magic script that draws sampbank.
- rtl/: the calibration logic (wicfilt_cal.sv) and its d_cosim wrapper.
- benches/: the decks of the locked rows (run, tone, tones, cal, stab, noise, bank), their fixtures
  and measurement scripts (benches/post/), the block benches used for sizing (benches/blocks/),
  and the records outside CI (benches/records.toml).
- model/: the coefficient derivation (the real-number model is not built yet).
- signoff/: the two sign-off configurations (wicfilt of kind models, sampbank of kind analog), the
  locked limits (copies) and the pending list.
- tests/: the project's own tests (measurement code, the search logic) and planted faults.
- doc/: blocks.md (derivations, ports, sizing), design-notes.md (failures and fixes),
  design_review.rst (the review findings and what answers each), ci-times.md, and the record
  tables crossings.md, powerup.md and replay.md.
