# wicfilt review table

The findings of the two reviews of the plan (both by reading; the plan's design review R1-R8 and a
second review's cases S1-S4), each with the bench, row or test that answers it and its result.
All results are schematic simulations at the corner named, from the runs named; "not run yet"
says why. A run named "BENCH at CORNER" is `signoff sim signoff/wicfilt.toml BENCH --corner
CORNER`.

| # | finding | answered by | result |
|---|---|---|---|
| R1 | Double sampling removes the LDI half-delay: the single-sampled coefficients put -3 dB near 638 kHz | the all-delayed equations (wicfilt blocks, section 1) in model/coefficients.py, which prints 638 kHz for the old coefficients and 500.36 kHz for the chosen units; tones on transistors; the model bench with known answers | coefficients: 500.36 kHz, no peaking. tones at tt: 500.76 kHz. signoff run: tones 500.74 (tt), 500.64 (ss), 500.50 kHz (ff). The model and its test are not built yet (pending). |
| R2 | Calibration gain collapses while the SC network keeps switching | HOLD parks every bank (clkgen; blk_clk hold_ok = 1 at three corners); the CMFB refresh is parked during each integration (chold); blk_calgain prints A_eff and the OTA input excursion during integration | blk_calgain at tt: A_eff 526 (OTA1), 397 (OTA2, with the 1 pF output load); input excursion 0.05 and 0.13 uV peak-to-peak (LSB/10 = 18 uV). OTA2 is 1% under the 400 of the budget; with the comparator's measured 2.37 mV sigma its 4.5-sigma offset refers to 0.15 LSB, inside the 0.2 LSB that the 400 was set for. Not run yet: the other corners; OTA2's code with the order OTA2-OTA1 (the logic has a fixed order). |
| R3 | The SAR truncates; the offset budget sums past 1 mV | the half-LSB cell (HALF) during the search; tests/rtl/sar_search_tb.sv sweeps each OTA's ideal code over the range in 1/8 LSB steps and checks the residual; blk_dac gives the 31-to-32 step error; offset_trimmed, offset_trimmed_mc | sar_search_tb: 507 passed, 0 failed (505 sweep points with residual within +-LSB/2, codes at the rails out of range, an unknown comparator keeps the bits). blk_dac at tt, 10 samples: step error 0.30 LSB sigma, worst 0.45 (over 0.25: open; wicfilt design notes, 'trimdac: 31-to-32 step error'). signoff run, cal: offset after trim 0.0015 mV at tt with no mismatch (codes 32, 32), -1.053 to +0.378 mV over 8 mismatch samples (2 outside +-1 mV: open; wicfilt design notes, 'Switch charge-injection mismatch'). The logic bench around the model is not built yet. |
| R4 | Ports cannot build the loop and the calibration mode | V1P/V1N on sampbank; HOLD on clkgen; the comparator mux taps each OTA's own outputs uncrossed with the sign set by the DAC wiring (wicfilt blocks, section 3); blk_bank's delivered charges; stab; tones | blk_bank at tt: k_c1 +7.00, k_c3 -7.00, k_cq -6.00, k_c2 +2.00 (the loop's signs); tones at tt 500.76 kHz; signoff run, cal: the search converges at every corner and sample (codes 28 to 42, 125 cycles). Not run yet: a run deck with a large planted OTA1 offset. |
| R5 | Calibration starts on the reset edge, before the analog side is ready | settle state N_W = 24 cycles (4.8 us); power-up order in the benches: supply ramp 0-1 us, CLK and IREF from 0, RST_N at 2 us | signoff run, cal: start-up 1.50 us (tt), 1.28 (ss), 1.60 (ff), under half the settle state's 4.8 us. Not run yet: RST_N at supply 90% and CLK starting late at every corner. |
| R6 | Headroom at ss_n40C_1v70: switches and input pair | low-Vt transmission gates; the low-Vt input pair; blk_tgate, blk_ota at ss; thd at ss | blk_tgate at ss: Ron 4.1 kohm at W = 2 with no dead band over 0.55-1.25 V; OTA tail at ss: Vds 0.23 V against Vdsat 0.11 V (blk_ota); signoff run, tone at ss: THD -86.0 dBc, gain -0.034 dB. Not run yet: slow-hot at 1.7 V. |
| R7 | An undecided comparator or a stuck search fails silently | the logic registers cmp and decides on cmp === 1; the benches print failing figures when CAL_DONE never rises (benches/post/spectrum.py, calfig.py) | sar_search_tb: a comparator answering x keeps every bit and done rises; tests/py: test_command_line_prints_failing_figures_when_done_never_rises, test_calibration_that_never_ends_prints_failing_figures pass. Not built yet: the planted logic fault that never asserts done. |
| R8 | CI time has no budget and cal dominates it | each bench's wall time from the last full sign-off run (`make times`; the table wicfilt CI times); circuit faults aimed at stab | the final .ci/run on a clean clone took 60 minutes of the 120; cal (11 runs of 38 us, 23 to 29 minutes each when 8 run at once) and run (37 minutes) set the length; stab 25 s a corner, the planted fault 32 s (wicfilt CI times). |
| S1 | The CMFB is never refreshed before or during the first calibration | the CMFB has its own hold (chold): refreshing in reset, the settle state and every output-short period, parked only from release to strobe; clkgen's PC phases are not stopped by HOLD; the cal bench measures the trimmed offset of the first calibration after power-up, then the untrimmed one | fixed. signoff run, cal (first calibration after power-up, from the supply ramp): 0.0015 mV at tt, 0.0021 ss, 0.0004 ff with no mismatch. |
| S2 | The trim range is computed from the hot LSB, so it is too small at the cold corner | OTA offset sized for sigma <= 0.65 mV (31.5 LSB / 4.5 at the cold LSB); blk_ota_os, blk_dac, blk_ota at the corners | held, and answered in the sizing: sigma 0.570 mV (tt, 50 samples), 0.609 (ss, 20), 0.622 (ff, 20); LSB at ss 2 x 43.9 nA / 677 uS = 0.130 mV, so +-31.5 LSB = +-4.1 mV = +-6.7 sigma at ss. The mismatch row runs at tt only; the crossings are not run yet. |
| S3 | The trim is lost when temperature changes after power-up | a trim current that tracks the input pair's gm; a bench that replays codes found at -40 C at 85 C and back | still open (listed): the DAC units mirror IREF, so the trim current is fixed while gm falls about 1.5 times from -40 to 85 C; a 3-sigma OTA1 offset (1.7 mV) trimmed cold leaves about 0.9 mV at the input hot, 2.6 mV at the output. Not built yet: a PTAT or gm-tracking VBD leg, and the replay bench. |
| S4 | The common-mode loop is not checked in calibration, where the OTA loses most of its load | stab runs the calibration configuration with the output short on and off, and reports the worst in pmcm1 and pmcm2 | held: OTA1's CM margin was -66 degrees in calibration at tt (wicfilt design notes, 'OTA1's common-mode loop had a negative phase margin'). Fixed: CA stays on OTA1's outputs in calibration. signoff run, stab: CM margins over all four configurations 72.1 (OTA1) and 72.7 degrees (OTA2) at ff, the worst corner. |
