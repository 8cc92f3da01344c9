# wicfilt

wicfilt is analog IP for SKY130: a double-sampled, fully differential switched-capacitor lowpass
biquad (an LDI resonator, -3 dB at 500 kHz, Q 0.707) that samples at 10 MHz from a 5 MHz clock and
trims its own OTA offsets at power-up, so that its differential output offset is within +-1 mV.
It is the anti-alias and channel filter between a bridge front end and an ADC; it runs from 1.7 to
1.9 V and from -40 to 85 C. This is the first cut: every analog block is on transistors, the
calibration logic runs in the loop, and the typical corner works; corners, mismatch, the drawn
bank, the model and the logic's flow are open (signoff/pending lists each).

```
          CLK 5 MHz --> clkgen --> P1 P1E P2 P2E (+ bars) for the banks, PC1 PC2 for the CMFBs
                                                                                        |
 INP/INN -200R-> sampbank (C1, C3, CQ; sets A and B) -> OTA1 -> V1 -> sampbank2 (C2) -> OTA2 -> OUTP/OUTN
                   ^                                      | CA                          | CB    (1 pF/side)
                   +----------------- V2 -----------------+-----------------------------+
         trimdac1 -> OTA1 folding nodes     trimdac2 -> OTA2 folding nodes
         cmfb_sc (SC, A/B) on each OTA      bias <-- IREF 10 uA --> every bias voltage
         V1 or V2 --> comparator mux (tgsw) --> strongarm --> cmp --> wicfilt_cal (SystemVerilog SAR,
                                                                     in ngspice by d_cosim/Icarus)
                                                                     --> trim codes, modes, CAL_DONE
```

## Results

Each figure is from a simulation of the schematic netlists (no block is drawn yet), at the typical
corner tt_027C_1v80 (tt models, 1.8 V, 27 C), from the run named; the model figures do not exist
yet. The sign-off run (`make test`) repeats all of them at the three corners.

| figure | limit | result | source | run |
|---|---|---|---|---|
| 100 kHz gain after the power-up calibration (main_tt) | +-0.25 dB | RESULT_RUN | schematic | `signoff sim signoff/wicfilt.toml run --corner tt_027C_1v80` |
| 100 kHz gain, 1 Vppd, calibration bypassed (main) | +-0.25 dB | -0.032 dB | schematic | tone at tt |
| THD at 100 kHz, 1 Vppd | <= -60 dBc | -102.2 dBc | schematic | tone at tt |
| image at f_clk - f_in (no mismatch; bank not drawn) | <= -46 dBc | -127.8 dBc | schematic | tone at tt |
| power at 1.8 V, 27 C | <= 2 mW | 0.505 mW | schematic | tone at tt |
| -3 dB frequency | 475-525 kHz | 500.8 kHz | schematic | tones at tt |
| offset after trim, input shorted | +-1 mV | RESULT_OFS | schematic | cal at tt |
| offset before trim (mid-scale codes) | (datasheet) | RESULT_UNTRIM | schematic | cal at tt |
| calibration length | <= 256 cycles | RESULT_CYC | schematic | cal at tt |
| start-up (supply at 90% to bias and output CMs settled) | <= 10 us | RESULT_START | schematic | cal at tt |
| OTA1 / OTA2 loop phase margin in the integrator | >= 60 deg | 85.2 / 76.6 deg | schematic | stab at tt |
| OTA1 / OTA2 common-mode loop phase margin (worst of normal and calibration) | >= 45 deg | 78.0 / 81.4 deg | schematic | stab at tt |

## Use

    make run     # builds the netlists and the logic, then the whole power-up bench at tt
    make test    # builds, runs the project's own tests and the sign-off, then prints signoff/pending

Both need the project's sign-off tool, `signoff` (`signoff help`), besides ngspice (with d_cosim and
its Icarus bridge), xschem, Icarus Verilog and the SKY130 kit under $PDK_ROOT. The last line of
`signoff run` is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list (signoff/pending), which this first cut still has.

## Layout of the project

- xschem/: the leaf cells (schematics and symbols), netlisted by the Makefile to build/netlist/.
- spice/: the levels above them, hand-written: integ1, integ2, wicfilt (the top).
- rtl/: the calibration logic (wicfilt_cal.sv) and its d_cosim wrapper.
- benches/: the decks of the locked rows (run, tone, tones, cal, stab, noise), their fixtures and
  measurement scripts (benches/post/), and the block benches used for sizing (benches/blocks/).
- model/: the coefficient derivation (the real-number model is not built yet).
- signoff/: the sign-off configuration, the locked limits (a copy) and the pending list.
- tests/: the project's own tests (measurement code, the search logic) and planted faults.
- docs/: blocks.md (derivations, ports, sizing), design-notes.md (failures and fixes),
  review.md (the review findings and what answers each).
