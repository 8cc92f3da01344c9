wicfilt design review
=====================

The plan was reviewed three times, each time by reading and hand calculation: the first round
(R1 to R8) before the first cut, a second round on the first cut (S1 to S4), and a third round
on the calibration that trims with the banks switching (R9 to R13 on the plan's revision, N1 to N3
on the circuit as it is built here). The third round's reviewer also ran about ten short ngspice
checks of single switches. Its findings came in while the first edits of that revision were being
made, and each is answered below.

Every result names its run and its source. A run written "BENCH at CORNER" is
``signoff sim signoff/wicfilt.toml BENCH --corner CORNER``, "sign-off run" is the last full
``signoff run signoff/wicfilt.toml`` (``make test``), and "schematic" or "extracted layout" says
which netlist of the drawn bank was simulated. "Not run yet" says what is missing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Run that covers it, and result
   * - R1
     - Double sampling makes both integrators delaying, so the single-sampled LDI coefficients put
       the -3 dB point near 638 kHz with 0.34 dB of peaking.
     - high
     - Coefficients from the all-delayed equations (``model/coefficients.py``, wicfilt blocks,
       section 1): 500.36 kHz and no peaking for the chosen units.
     - tones, ``make modeltest`` and model_f3db: tones (the second-order fit of wicfilt design notes, item 27) gives 498.2 kHz at tt, 498.5 at ss and 497.8 at ff (clean-clone CI run of d7e75ef, bank extracted); the model's known answers give 637.70 kHz for the single-sampled coefficients and 500.36 kHz for the chosen units; the model lies 0.074, 0.21 and 0.076 % from the transistors at tt, ss and ff (model_f3db, same run).
   * - R2
     - Switched capacitors on the OTA under trim collapse its open-loop gain during the search.
     - high
     - Every left plate sits on VCM during calibration, so no switched capacitor loads an OTA
       output. The CMFB refresh is parked during each integration (chold).
     - blk_calgain at tt (schematic): not run to its end: it exceeded its 30-minute limit on a shared machine. The search's result stands for it: cal at tt, 8 samples (clean-clone sign-off run, bank extracted), trimmed offsets -0.132 to +0.332 mV from untrimmed -1.59 to +2.54 mV.
   * - R3
     - A sign-only search truncates, leaving up to 1 LSB.
     - high
     - Half-LSB cell during the search, so the search rounds.
     - ``tests/rtl/sar_search_tb.sv`` and logic_bench: 507 passed, 0 failed (offsets over the range, both signs), at most 127 cycles; the logic bench around the model (each OTA's offset from -31.5 to +31.5 LSB in LSB/8 steps, 2020 cases): 0 failures, worst residual 0.5000 LSB (exact ties), 125.98 cycles (clean-clone CI run of d7e75ef).
   * - R4
     - The ports could not build the damping path or the calibration mode, and a crossed
       comparator tap gives positive feedback.
     - high
     - V1 on sampbank, CAL and HOLD on clkgen, the comparator mux on each OTA's own outputs.
     - blk_bank at tt (schematic): k_c1 6.9995, k_c3 -6.9995, k_cq -5.9996, k_c2 3.9998 against 7, -7, -6, 4 (schematic); extracted, 10 samples: k_c1 7.374 to 7.400, k_c3 -7.371 to -7.401, k_cq -6.320 to -6.340, k_c2 3.994 to 4.008 (the extracted units are 5.5 % larger; design notes, item 21).
   * - R5
     - Calibration starting on the reset edge decides the MSB before the analog side is ready.
     - medium
     - A settle state of 24 cycles (4.8 us), at least twice the measured start-up.
     - cal start-up in the sign-off run; ``make powerup`` (RST_N at supply 90 %, CLK 2 us late,
       three corners, wicfilt power-up order): RST_N at supply 90 % and CLK 2 us late at tt, ss and ff: the same codes as the normal order (32, 32 with no mismatch), offsets 0.111, 0.037 and 0.236 mV, 125 cycles, start-up at most 2.50 us (the power-up order page; schematic, sampbank extracted; commit fa48aaf). The clock-late case first failed and was mended (design notes, item 23).
   * - R6
     - Standard-Vt switches and the input pair lose headroom at ss, -40 C, 1.7 V.
     - high
     - Low-Vt switches and input pair.
     - tone at ss, ``make crossings``: tone at ss (clean-clone sign-off run, bank extracted): THD -82.6 dBc, gain -0.051 dB, image -117.0 dBc. ``make crossings`` (block benches at six crossings of process, supply, temperature and passives; the crossings page): every budget met except the extracted bank's absolute charge, as at tt (listed as bank-charge-extracted). clkgen's non-overlap at ss, 85 C, 1.7 V was 4.19 ns against 4 until its delays were re-centred (design notes, item 25); it is now 3.74 ns, and 2.13 to 3.74 ns over the six crossings. Whole filter at ss, 85 C, 1.7 V: tone gain -0.051 dB, THD -96.1 dBc, image -118.3 dBc; cal 0.092 mV. At ff, 85 C, 1.7 V: tone gain -0.059 dB, THD -91.9 dBc; cal 0.182 mV (``make crossings-filter``). cal with 4 mismatch samples: -0.243 to +0.240 mV at ss and +0.042 to +0.297 mV at ff (``make crossings-mc``; schematic, sampbank extracted; all on commit fa48aaf).
   * - R7
     - An unknown comparator answer or a search that never ends fails silently.
     - medium
     - The logic decides on ``cmp === 1``; the benches print failing figures when CAL_DONE never
       rises.
     - ``tests/rtl/sar_search_tb.sv``, tests/py and logic_bench: 507 passed, 0 failed, including the unknown comparator answer; tests/py: 65 passed (calfig prints failing figures when CAL_DONE never rises, and fails on missing input); the logic bench gives 126 of its cases one unknown comparator answer at a strobe, and every one ends with the same codes as with a clean answer and no unknown output (0 failures, clean-clone CI run of d7e75ef). The planted fault cal_decision_wrong_bit is caught by logic_bench.
   * - R8
     - CI time has no budget, and cal dominates it.
     - medium
     - Per-bench times recorded from each full run; speed-ups taken only with a same-corner
       comparison.
     - wicfilt CI times and wicfilt simulator tolerance: reltol 1e-3 on the long decks, taken after a same-corner comparison with 1e-4 (18 runs: every trim code the same, no figure moved by more than a tenth of its margin), cuts those benches from about 640 to 340 CPU-minutes in CI. .ci/run on a clean clone after the change: 52 and 58 minutes (351 and 400 CPU-minutes) in two runs, against the aim of 30 (open in the pending list as ci-time).
   * - S1
     - The CMFB is never refreshed before or during the first calibration.
     - high
     - The CMFB has its own hold, parked only from release to strobe.
     - cal in the sign-off run (first calibration after power-up): cal at tt, ss, ff (clean-clone sign-off run, bank extracted): 125.0 cycles each, trimmed offsets 0.108, 0.035 and 0.231 mV with no mismatch; 8 samples at tt: -0.132 to +0.332 mV.
   * - S2
     - The trim range was computed from the hot LSB, so it is too small cold.
     - medium
     - The LSB now follows gm, so range and LSB hold at every temperature (see S3).
     - blk_lsb (schematic): LSB 0.1347 mV at tt, 0.125 at ss, 0.145 at ff, 27 C (output-referred), so the range is +-4.0 mV at ss, the corner of the smallest LSB.
   * - S3
     - A code found cold is wrong hot, since the trim current mirrored IREF while gm falls with
       temperature.
     - high
     - The DAC's unit current comes from a fifth-scale replica of the input pair driven by a
       resistor-ratio input (bias cell), so the LSB follows gm.
     - blk_lsb at tt, -40 C and 85 C; ``make replay`` (wicfilt trim replay): LSB 0.1351, 0.1347, 0.1342 mV at -40, 27, 85 C (schematic); the samples of largest untrimmed offset (8, 3, 1) calibrated at -40 C hold -0.068 to +0.306 mV at 85 C, and calibrated at 85 C hold -0.155 to +0.450 mV at -40 C, against +-1 mV (the trim replay page; tt, schematic, sampbank extracted).
   * - S4
     - The common-mode loop was not checked in calibration, where the OTA loses most of its load.
     - high
     - CA stays on OTA1's outputs in calibration.
     - stab, four configurations per corner: stab at tt (clean-clone sign-off run, bank extracted): pm1 91.0, pm2 85.2, pmcm1 82.7, pmcm2 81.8 degrees in normal mode, pmcm1 83.9 and pmcm2 83.2 in calibration; ss 96.1, 84.3, 82.9, 80.7; ff 90.2, 85.8, 83.6, 82.9.
   * - R9
     - A shorted OTA output is not a differential zero, so a plate on it puts the other OTA's
       offset into the code.
     - high
     - Every signal-side plate of both banks sits on the VCM net inside the bank during
       calibration (CAL holds the Z switches closed and the signal switches open).
     - blk_clk (cal_ok at three corners), offset_trimmed, offset_trimmed_mc: blk_clk: cal_ok = 1 at tt, ss and ff (schematic). offset_trimmed: 0.108, 0.035 and 0.231 mV at tt, ss, ff; offset_trimmed_mc at tt: all 8 samples within -0.132 to +0.332 mV, against +-1 mV (clean-clone sign-off run, bank extracted).
   * - R10
     - The trim range no longer covers what OTA2 nulls once q2/C2 is in the code.
     - medium
     - The injection is cut at its source (single nfet right-plate switches, C2 and CB doubled),
       so what the search nulls is still the OTA offset within a few percent.
     - blk_bank (10 samples) and blk_lsb: blk_bank at tt, 10 samples, extracted: the injection offset vos_inj_mv is 0.113 mV sigma at the output (1.5 mV in the first cut). cal at tt, 8 samples: codes 25 to 38 for OTA1 and 22 to 36 for OTA2 (spread about mid-scale 4.3 and 5.5 codes rms), so 4.5 sigma is about 25 codes of the 32 available at tt, and 27 at ss, where the LSB is 7 % smaller. Eight samples give only a rough sigma.
   * - R11
     - The search configuration differs from normal mode (charge split, non-overlap window), so
       the search may miss part of the injection.
     - medium
     - Source cut first; no static dummy was needed.
     - capture at tt, ss and ff, 8 samples each: capture, 8 samples each, bank extracted, commit 963650c: what the search leaves is 0.0036 mV sigma at tt (-0.036 to -0.025 mV), 0.0022 at ss (-0.028 to -0.021) and 0.0051 at ff (-0.046 to -0.029), within 0.045. The bench first averaged over its third microsecond and gave 0.0498 at ff, where the free virtual grounds were still settling from the operating point (0.5 us time constant); it now averages over the sixth, as bank 2 switches 72 cycles before OTA2's first trial in the filter (design notes, item 24). cal with 4 mismatch samples at ff trims to +0.042 to +0.297 mV (``make crossings-mc``, bank extracted).
   * - R12
     - A code found cold cannot hold hot once it carries the injection, which follows the
       switches' overdrive.
     - medium
     - Keep the injection small at its source.
     - ``make replay``: the samples of largest untrimmed offset (8, 3, 1) calibrated at -40 C hold -0.068 to +0.306 mV at 85 C, and calibrated at 85 C hold -0.155 to +0.450 mV at -40 C, against +-1 mV (the trim replay page; tt, schematic, sampbank extracted).
   * - R13
     - OTA2's free virtual ground settles slowly, so bit 5 sees only part of q2/C2.
     - low
     - Both banks switch from the start of the settle state: bank 2 has switched for 72 cycles
       before OTA2's first trial. C2 doubled also doubles its pull.
     - cal cycles and offset_trimmed_mc: cal: 125.0 cycles at every corner and sample; offset_trimmed_mc met (clean-clone sign-off run, bank extracted).
   * - N1
     - The 31-to-32 step error is a sigma, but the budget books it as a bound. In this search it
       adds in full to the residual, so a 4.5-sigma DAC part with a 4.5-sigma comparator could
       reach 1.3 mV at the output.
     - medium
     - Longer DAC units (0.6/20) give 0.18 LSB sigma, and the LSB is smaller (0.135 mV at tt
       against 0.178). A six-bit binary DAC with 0.06 LSB sigma would need about 35 pF of unit
       gate on VBD, which the start-up row cannot afford, so the tail is accepted and measured.
     - blk_dac (10 and 30 samples), offset_trimmed_mc, ``make mc``: blk_dac at tt: 31-to-32 step error 0.183 LSB sigma over 10 samples, 0.184 over 30 (schematic); offset_trimmed_mc at worst 0.332 mV (clean-clone sign-off run, bank extracted); ``make mc`` (cal at tt, 16 samples, commit dc32287, the mismatch record page): every sample within -0.132 to +0.332 mV after trim, from -2.24 to +3.61 mV before (schematic, sampbank extracted).
   * - N2
     - The start-up figure did not read the DAC's gate line, while the search needs the unit
       current by bit 4 (8.5 us after a release at supply 90 %).
     - medium
     - The cal bench's start-up figure now waits for VBD within 0.5 mV too, and the stronger
       gm-referenced leg settles in about 2 us.
     - blk_bias, cal start-up, ``make powerup``: blk_bias: start-up 1.97, 2.11, 1.76 us at tt, ss, ff (schematic); cal start-up (VBD included) 2.21, 2.31, 2.02 us with no mismatch and at most 2.29 us over 8 samples at tt (clean-clone sign-off run, bank extracted), against 10 us. ``make powerup``: RST_N at supply 90 % and CLK 2 us late at tt, ss and ff: the same codes as the normal order (32, 32 with no mismatch), offsets 0.111, 0.037 and 0.236 mV, 125 cycles, start-up at most 2.50 us (the power-up order page; schematic, sampbank extracted; commit fa48aaf). The clock-late case first failed and was mended (design notes, item 23).
   * - N3
     - The right-plate switches are single nfets, where the specification describes the filter as
       built from transmission-gate switches.
     - low
     - Kept as a stated deviation: these switches never carry the signal, both their nodes stay
       within millivolts of VCM, and the pfet is the larger injection source (its Vt mismatch
       coefficient is twice the nfet's). Every signal switch is still a transmission gate.
     - The reviewer's checks at ss -40 C: 6.3 kohm at 0.85 V, settled within 1 uV in the phase;
       the whole filter with them: tone THD at worst -82.6 dBc (ss), image at worst -115.5 dBc (tt), offset_trimmed_mc met (clean-clone sign-off run, bank extracted). Open in the pending list as right-plate-switches.
