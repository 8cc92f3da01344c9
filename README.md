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

Each figure is from a simulation of the schematic netlists (no block is drawn yet), from the full
sign-off run (`signoff run signoff/wicfilt.toml`, which `make test` makes): the typical corner
tt_027C_1v80 (tt models, 1.8 V, 27 C), and the worst of the three corners (tt, ss_n40C_1v70, ff_085C_1v90)
where a row holds at every corner. The model figures do not exist yet.

| figure | limit | tt | worst of three corners | source | run (bench) |
|---|---|---|---|---|---|
| 100 kHz gain after the power-up calibration (main_tt) | +-0.25 dB | -0.032 dB | (tt only) | schematic | run |
| 100 kHz gain, 1 Vppd, calibration bypassed (main) | +-0.25 dB | -0.032 dB | -0.034 dB (ss) | schematic | tone |
| THD at 100 kHz, 1 Vppd | <= -60 dBc | -101.6 dBc | -86.0 dBc (ss) | schematic | tone |
| image at f_clk - f_in (no mismatch; bank not drawn) | <= -46 dBc | -127.8 dBc | -120.7 dBc (ss) | schematic | tone |
| power at 1.8 V, 27 C | <= 2 mW | 0.505 mW | (tt only) | schematic | tone |
| -3 dB frequency | 475-525 kHz | 500.7 kHz | 500.5-500.7 kHz | schematic | tones |
| offset after trim, input shorted, no mismatch | +-1 mV | 0.0015 mV | 0.0021 mV (ss) | schematic | cal |
| offset after trim, 8 mismatch samples | +-1 mV | -1.053 to +0.378 mV (2 of 8 outside: open) | (tt only) | schematic | cal |
| offset before trim, the same 8 samples (mid-scale codes) | (datasheet) | -4.70 to +0.91 mV | (tt only) | schematic | cal |
| calibration length | <= 256 cycles | 125.0 | 125.0 | schematic | cal |
| start-up (supply at 90% to bias and output CMs settled) | <= 10 us | 1.50 us | 1.60 us (ff) | schematic | cal |
| OTA1 / OTA2 loop phase margin in the integrator | >= 60 deg | 85.2 / 76.5 deg | 83.3 / 76.2 deg (ff) | schematic | stab |
| OTA1 / OTA2 CM loop phase margin, normal and calibration | >= 45 deg | 78.0 / 74.3 deg | 72.1 / 72.7 deg (ff) | schematic | stab |
| unknown logic outputs after reset (Icarus) | 0 | 0 | (no corner) | RTL | reset |
| output noise, an estimate (stretch) | <= 150 uVrms | 253 uVrms | 295 uVrms (ff) | schematic | noise |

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
