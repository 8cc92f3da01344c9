wicfilt design review
=====================

The plan was reviewed three times, each time by reading and hand calculation: the first round
(R1 to R8) before the first cut, a second round on the first cut (S1 to S4), and a third round
on the calibration that trims with the banks switching (R9 to R13 on the plan's revision, N1 to N3
on the circuit as it is built here). The third round's reviewer also ran about ten short ngspice
checks of single switches. Its findings came in while the first edits of that revision were being
made, and each is answered below. The landed design, with its bank drawn and extracted, was then
reviewed once more by reading its netlists, benches, logic and records (T1 to T5; the design
review, "Third round: the landed design with its drawn bank"), each finding checked there with a
run of the project's own benches; the rows below give the runs that answer them here. A fourth
round read the model, the logic bench, the flow and the datasheet and ran changed copies of the
RTL against the logic bench (U1 to U4; the design review, "Fourth round"), and a plan review
read the later work, the drawn OTA and a second corner frequency (V1 to V5; the design review,
"Plan review of the later work"). U1 to U4 and V3, which bears on the drawn OTA, are answered
below; V1, V2, V4 and V5 belong to the second corner frequency, which is not built yet.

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
     - tones, ``make modeltest`` and model_f3db: tones (the second-order fit of wicfilt design notes, item 27) gives 496.8 kHz at tt, 497.2 at ss and 496.1 at ff (clean-clone CI run of be8ea2e, bank extracted); the model's known answers give 637.70 kHz for the single-sampled coefficients and 500.36 kHz for the chosen units; the model lies 0.11, 0.24 and 0.12 % from the transistors at tt, ss and ff (model_f3db, same run).
   * - R2
     - Switched capacitors on the OTA under trim collapse its open-loop gain during the search.
     - high
     - Every left plate sits on VCM during calibration, so no switched capacitor loads an OTA
       output. The CMFB refresh is parked during each integration (chold).
     - blk_calgain at tt, ss and ff (``make calgain`` on d0be884, the whole open-loop filter in calibration with the banks switching, bank extracted): A_eff 518.3, 482.8 and 541.4 for OTA1 and 386.0, 369.2 and 396.3 for OTA2, so the gain holds during the search; OTA2's misses the budget's 400 by up to 8 % (T4, open as calgain-aeff2). cal at tt, 8 samples (clean-clone CI run of be8ea2e, bank extracted): trimmed offsets -0.175 to +0.214 mV.
   * - R3
     - A sign-only search truncates, leaving up to 1 LSB.
     - high
     - Half-LSB cell during the search, so the search rounds.
     - ``tests/rtl/sar_search_tb.sv`` and logic_bench: 507 passed, 0 failed (offsets over the range, both signs), at most 127 cycles; the logic bench around the model (each OTA's offset from -31.5 to +31.5 LSB in LSB/8 steps, 2020 cases): 0 failures, worst residual 0.5000 LSB (exact ties), 125.98 cycles (clean-clone CI run of be8ea2e).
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
       three corners, wicfilt power-up order): RST_N at supply 90 % and CLK 2 us late at tt, ss and ff: the same codes as the normal order (32, 32 with no mismatch), offsets 0.0008, 0.0014 and 0.0001 mV, 125 cycles, start-up at most 2.50 us (the power-up order page; schematic, sampbank extracted; make powerup on f30a57e, the normal order from the clean-clone CI run of be8ea2e). The clock-late case first failed and was mended (design notes, item 23).
   * - R6
     - Standard-Vt switches and the input pair lose headroom at ss, -40 C, 1.7 V.
     - high
     - Low-Vt switches and input pair.
     - tone at ss, ``make crossings``: tone at ss (clean-clone CI run of be8ea2e, bank extracted): THD -82.9 dBc, gain -0.064 dB, image -115.0 dBc. ``make crossings`` (block benches at six crossings of process, supply, temperature and passives; the crossings page): every budget met except the extracted bank's absolute charge, as at tt (listed as bank-charge-extracted). clkgen's non-overlap at ss, 85 C, 1.7 V was 4.19 ns against 4 until its delays were re-centred (design notes, item 25); it is now 3.74 ns, and 2.13 to 3.74 ns over the six crossings. Whole filter at ss, 85 C, 1.7 V: tone gain -0.051 dB, THD -96.1 dBc, image -118.3 dBc; cal 0.092 mV. At ff, 85 C, 1.7 V: tone gain -0.059 dB, THD -91.9 dBc; cal 0.182 mV (``make crossings-filter``). cal with 4 mismatch samples: -0.243 to +0.240 mV at ss and +0.042 to +0.297 mV at ff (``make crossings-mc``; schematic, sampbank extracted; all on commit fa48aaf, with the bank's first drawing, not run again on the mirror-image drawing).
   * - R7
     - An unknown comparator answer or a search that never ends fails silently.
     - medium
     - The logic decides on ``cmp === 1``; the benches print failing figures when CAL_DONE never
       rises.
     - ``tests/rtl/sar_search_tb.sv``, tests/py and logic_bench: 507 passed, 0 failed, including the unknown comparator answer; tests/py: 65 passed (calfig prints failing figures when CAL_DONE never rises, and fails on missing input); the logic bench gives 126 of its cases one unknown comparator answer at a strobe, and every one ends with the same codes as with a clean answer and no unknown output (0 failures, clean-clone CI run of be8ea2e). The planted fault cal_decision_wrong_bit is caught by logic_bench.
   * - R8
     - CI time has no budget, and cal dominates it.
     - medium
     - Per-bench times recorded from each full run; speed-ups taken only with a same-corner
       comparison.
     - wicfilt CI times and wicfilt simulator tolerance: reltol 1e-3 on the long decks, taken after a same-corner comparison with 1e-4 (18 runs: every trim code the same, no figure moved by more than a tenth of its margin), cuts those benches from about 640 to 340 CPU-minutes in CI. .ci/run on a clean clone after the change: 52 and 58 minutes (351 and 400 CPU-minutes) in two runs. After two more speed-ups, each with its same-corner comparison (KLU with cal cut to 31 us, the page wicfilt solver and cal length; a 2 ns time step cap, the page wicfilt time step cap), .ci/run on a clean clone of be8ea2e took 39 minutes and 224 CPU-minutes, against the aims of 30 minutes and 180 CPU-minutes. A fourth speed-up (trtol back to ngspice's default on cal, run and tones, the page wicfilt time step control) and the bank fault moved to the image bench brought .ci/run on a clean clone of ea4668c, with both OTAs and the bank extracted and the fifth integration cycle per bit, to 20 minutes and 121 CPU-minutes (wicfilt CI times); ci-time left the pending list.
   * - S1
     - The CMFB is never refreshed before or during the first calibration.
     - high
     - The CMFB has its own hold, parked only from release to strobe.
     - cal in the sign-off run (first calibration after power-up): cal at tt, ss, ff (clean-clone CI run of ea4668c, bank and OTAs extracted): 137.0 cycles each, trimmed offsets 0.0008, 0.0014 and 0.00005 mV with no mismatch; 8 samples at tt: -0.263 to +0.197 mV.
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
     - blk_lsb at tt, -40 C and 85 C; ``make replay`` (wicfilt trim replay): LSB 0.1351, 0.1347, 0.1342 mV at -40, 27, 85 C (schematic); the two parts whose codes lie farthest from mid-scale hold within +-1 mV at the other end of temperature and of supply (R12 and T2 give the run and its figures).
   * - S4
     - The common-mode loop was not checked in calibration, where the OTA loses most of its load.
     - high
     - CA stays on OTA1's outputs in calibration.
     - stab, four configurations per corner: stab at tt (clean-clone CI run of be8ea2e, bank extracted): pm1 90.8, pm2 85.1, pmcm1 82.7, pmcm2 81.8 degrees in normal mode, pmcm1 83.9 and pmcm2 83.2 in calibration; ss 96.0, 84.3, 83.0, 80.7; ff 90.1, 85.8, 83.6, 83.0. With the ADC's load cut to 3x3 um a side (T3): OTA2's common-mode margin in calibration 75.6, 74.0 and 77.2 degrees at tt, ss and ff.
   * - R9
     - A shorted OTA output is not a differential zero, so a plate on it puts the other OTA's
       offset into the code.
     - high
     - Every signal-side plate of both banks sits on the VCM net inside the bank during
       calibration (CAL holds the Z switches closed and the signal switches open).
     - blk_clk (cal_ok at three corners), offset_trimmed, offset_trimmed_mc: blk_clk: cal_ok = 1 at tt, ss and ff (schematic). offset_trimmed: 0.0008, 0.0014 and 0.0001 mV at tt, ss, ff; offset_trimmed_mc at tt: all 8 samples within -0.175 to +0.214 mV, against +-1 mV (clean-clone CI run of be8ea2e, bank extracted).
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
     - ``make replay``: the two parts whose codes lie farthest from mid-scale (7 and 6) calibrated at -40 C hold -0.388 and +0.191 mV at 85 C, calibrated at 85 C hold +0.498 and -0.155 mV at -40 C, calibrated at 1.7 V hold -0.014 and +0.218 mV at 1.9 V, and calibrated at 1.9 V hold +0.116 and -0.125 mV at 1.7 V, against +-1 mV (the trim replay page, make replay on 96eb3c4; tt, schematic, sampbank extracted).
   * - R13
     - OTA2's free virtual ground settles slowly, so bit 5 sees only part of q2/C2.
     - low
     - Both banks switch from the start of the settle state: bank 2 has switched for 72 cycles
       before OTA2's first trial. C2 doubled also doubles its pull.
     - cal cycles and offset_trimmed_mc: cal: 125.0 cycles at every corner and sample; offset_trimmed_mc met (clean-clone CI run of be8ea2e, bank extracted).
   * - N1
     - The 31-to-32 step error is a sigma, but the budget books it as a bound. In this search it
       adds in full to the residual, so a 4.5-sigma DAC part with a 4.5-sigma comparator could
       reach 1.3 mV at the output.
     - medium
     - Longer DAC units (0.6/20) give 0.18 LSB sigma, and the LSB is smaller (0.135 mV at tt
       against 0.178). A six-bit binary DAC with 0.06 LSB sigma would need about 35 pF of unit
       gate on VBD, which the start-up row cannot afford, so the tail is accepted and measured.
     - blk_dac (10 and 30 samples), offset_trimmed_mc, ``make mc``: blk_dac at tt: 31-to-32 step error 0.183 LSB sigma over 10 samples, 0.184 over 30 (schematic); offset_trimmed_mc at worst 0.214 mV (clean-clone CI run of be8ea2e, bank extracted); ``make mc`` (cal at tt, 16 samples, commit 96eb3c4, the mismatch record page): every sample within -0.175 to +0.214 mV after trim, from -2.28 to +3.55 mV before (schematic, sampbank extracted).
   * - N2
     - The start-up figure did not read the DAC's gate line, while the search needs the unit
       current by bit 4 (8.5 us after a release at supply 90 %).
     - medium
     - The cal bench's start-up figure now waits for VBD within 0.5 mV too, and the stronger
       gm-referenced leg settles in about 2 us.
     - blk_bias, cal start-up, ``make powerup``: blk_bias: start-up 1.97, 2.11, 1.76 us at tt, ss, ff (schematic); cal start-up (VBD included) 2.21, 2.31, 2.02 us with no mismatch and at most 2.29 us over 8 samples at tt (clean-clone CI run of be8ea2e, bank extracted), against 10 us. ``make powerup``: start-up at most 2.50 us with RST_N at supply 90 % or CLK 2 us late, and the same codes as the normal order (R5 gives the run).
   * - N3
     - The right-plate switches are single nfets, where the specification describes the filter as
       built from transmission-gate switches.
     - low
     - Kept as a stated deviation: these switches never carry the signal, both their nodes stay
       within millivolts of VCM, and the pfet is the larger injection source (its Vt mismatch
       coefficient is twice the nfet's). Every signal switch is still a transmission gate.
     - The reviewer's checks at ss -40 C: 6.3 kohm at 0.85 V, settled within 1 uV in the phase;
       the whole filter with them: tone THD at worst -82.9 dBc (ss), image at worst -108.0 dBc (ff), offset_trimmed_mc met (clean-clone CI run of be8ea2e, bank extracted). Open in the pending list as right-plate-switches.
   * - T1
     - The drawn bank was common-centroid between sets A and B but not mirror-symmetric between
       sides P and N: with no mismatch, cal trimmed the extracted bank to 0.108 mV at tt, 0.035 at
       ss and 0.231 at ff with codes 32/32, an offset the search never saw.
     - high
     - Side N redrawn as the mirror image of side P about the centre line, every crossing, strap
       and feed with its twin, sets A and B on one centroid (design notes, item 28). The bank
       bench prints the largest side-to-side difference of the extracted capacitances
       (side_cap_diff_ff) and the differential charge delivered with the input at VCM
       (q_zero_diff_fc).
     - bank in the sampbank sign-off (``signoff run signoff/sampbank.toml``, extracted layout,
       clean-clone CI run of be8ea2e, SIGNOFF PASS): side_cap_diff_ff 0 fF at tt, ss and ff
       (9.4 fF on the first drawing), q_zero_diff_fc -4e-10, -7.4e-10 and -6.6e-11 fC (-0.012 fC
       on the first drawing), bank_image -90.9, -91.3 and -89.6 dBc against -46 (-110.7 at tt on
       the first drawing: the two rows where both sets' tracks cross the array are balanced between
       the sets, not mirrored; design notes, item 28); DRC and LVS clean; the planted fault
       sampbank_c1_unit_on_c3 caught by LVS. offset_trimmed with no mismatch (clean-clone CI run of
       be8ea2e, bank extracted): 0.0008, 0.0014 and 0.0001 mV at tt, ss and ff, codes 32/32 at
       each, against the +-0.02 mV asked for (0.108, 0.035 and 0.231 mV before).
   * - T2
     - A part with a trim code far from mid-scale, calibrated at one end of the supply or
       temperature range and held at the other, may drift with its code; supply was not run.
     - medium
     - None was needed: no replayed point misses. The replay now picks its parts by the distance
       of their codes from mid-scale over the mismatch record's 16 samples, and replays the two
       farthest at both ends of temperature and of supply.
     - ``make replay`` on 96eb3c4 (the trim replay page; tt, schematic, sampbank extracted): the
       mismatch record's 16 samples ranked by code distance give parts 7 (codes 35/22, OTA2 10 steps
       from mid-scale) and 6 (38/23, 9 steps). Calibrated at -40 C and held at 85 C: +0.191 and
       -0.388 mV; at 85 C and held at -40 C: -0.155 and +0.498 mV; at 1.7 V and held at 1.9 V:
       -0.014 and +0.218 mV; at 1.9 V and held at 1.7 V: +0.116 and -0.125 mV; every point within
       +-1 mV. The hold deck at each calibration point agrees with cal to 1.2 uV at worst. The codes
       found at the four calibration points differ by at most 2 steps (part 6: OTA2 22 at 1.7 V,
       24 at 1.9 V).
   * - T3
     - OTA2's common-mode loop in calibration was only checked with the ADC's 1 pF on the
       outputs; an idle ADC may leave far less.
     - medium
     - None for the circuit. stab now runs its four configurations a second time with the output
       capacitors cut to 3x3 um a side (configurations 5 to 8), and the datasheet says that
       calibration needs no ADC load.
     - stab at tt, ss and ff (clean-clone CI run of be8ea2e, bank extracted), configurations 5 to
       8: OTA2's common-mode margin in calibration 75.6, 74.0 and 77.2 degrees at tt, ss and ff
       (against 45), its differential margin 81.2, 79.8 and 81.2 degrees in normal mode (against
       60), and OTA1's common-mode margin at least 82.7 degrees; the datasheet's power-up section
       gives the sentence.
   * - T4
     - The search's integration gain was shown by a formula at the wrong load, and blk_calgain
       had not been run to its end at a corner.
     - medium
     - blk_calgain run to its end at the sign-off corners; the formula column was cut from the
       crossings page. OTA2 missed the budget's 400 (design notes, item 29), so each bit now
       integrates for five cycles (N_I = 5, 1100 ns) instead of four, and calibration takes 137
       clock periods instead of 125.
     - ``make calgain`` on d0be884 (blk_calgain at tt, ss and ff, the mirror-image bank
       extracted; the calibration search page): A_eff 518.3, 482.8 and 541.4 for OTA1, 386.0,
       369.2 and 396.3 for OTA2, against 400 (510.8, 476.7, 532.4 and 384.8, 368.1, 395.0 on
       9cadd15, before the redraw). The trimmed offset stays inside its row: +0.214 mV at worst over the mismatch record's 16 samples (make mc on 96eb3c4).
       With N_I = 5 (``make calgain`` on ff83660, bank extracted): 619.5, 575.3 and 644.2 for
       OTA1, 463.2, 442.2 and 474.0 for OTA2, and blk_strobe's decisions right at every corner.
       cal, run and the mismatch record have not been run with N_I = 5 here.
   * - T5
     - The comparator strobe falls on a bank phase edge, and the open-loop benches used a hand
       copy of the core.
     - low
     - The strobe stays on the edge, with a run showing that the decisions hold there; the
       open-loop benches now include the core's one netlist (wicfilt_loops, commit fe36051).
     - blk_strobe at tt, ss and ff (``make calgain`` on d0be884, the mirror-image bank
       extracted; the calibration search page): strobe_ok = 1 at every corner; with each OTA's
       residual 31 uV above its trip point the comparator sees 14.07 mV at the edge against 14.77
       mid-phase for OTA1 at tt, and 11.21 against 11.78 for OTA2; at the edge 13.40 and 11.08 mV
       at ss, 15.35 and 11.54 at ff, and the negatives of these within 0.01 mV 31 uV below.
   * - U1
     - The logic bench could not fail for slips in the integration length, the settle state or
       the bank holds.
     - medium
     - The model builds each integration phase by phase with A_eff at t_aeff, reads hold and
       chold in calibration and has a start-up after RST_N. The bench runs at typical parameters
       from named tt runs with the comparator's 4.5-sigma offset on each side, and checks the
       integration time, the settle time, hold, chold and sel itself. N_I = 2 is planted as
       cal_integration_two_cycles (design notes, item 31).
     - logic on commit 343956b (Icarus): failures = 0 over 4040 cases; copies with N_I = 2,
       N_W = 1, and hold raised with chold never raised give 4539, 9394 and 24342 failed
       checks (wicfilt blocks, section 5, logic bench). A copy with hold raised alone is caught
       by the hold check only, since the bank's injection is zero at tt without mismatch.
   * - U2
     - The pending reason for the extracted bank's charge said the -3 dB point moves by -0.25 %
       and the ratios hold, where the mirror-image bank raised kQ 6.1 % and k3 5.8 %.
     - low
     - The row bank-charge-extracted and design notes item 21 now give the mirror-image bank's
       k's and -0.70 % from the all-delayed equations. Drawing CA with the bank is not made.
     - model/coefficients.py's f3db with k_c1 7.396, k_c3 7.406 and k_cq 6.367 over 13 units:
       496.88 kHz against 500.36 with whole units; tones on transistors 496.05 to 497.25 kHz
       (clean-clone CI run of be8ea2e, bank extracted).
   * - U3
     - The flow's corners were not the kit's slowest and fastest views.
     - low
     - Setup at ss_n40C_1v60, hold at ff_n40C_1v95 and ff_100C_1v95, each repaired by the flow;
       the comment in config.mk corrected (design notes, item 33).
     - flow on commit 343956b: setup slack 18.691 ns slow, hold slack 0.595 ns slow, 0.109 ns at
       ff_n40C_1v95 and 0.122 ns at ff_100C_1v95, no violations.
   * - U4
     - CAL_EN entered the state machine unsynchronised, and the SDC timed it as a clocked input.
     - low
     - One register takes CAL_EN at the second rising edge after RST_N rises (the edge where the
       reset synchroniser lets go), the state machine acts on it at the third, and the SDC puts a
       false path on cal_en (design notes, item 32).
     - reset (unknown_outputs = 0), ``make rtltest`` (507 passed) and ``make modeltest`` (40
       passed) on commit 343956b; the flow of U3 with the false path.
   * - V3
     - The plan's matching rules for the drawn OTA contradicted each other: a single ABBA row
       maps A onto A under reflection, so TRP's and TRN's straps cannot mirror each other, and
       the bank's reason for symmetry (switched charge) does not carry over to the OTA.
     - medium
     - The input pair and the top PMOS pair are each drawn as a cross-coupled quad (AB over BA),
       with side N the mirror image of side P and TRP/TRN and INP/INN swapping tracks at the
       centre line. The CMFB sinks keep one finger pair each, side by side, and are not
       interdigitated. A dynamic row on the OTA alone (ota_pm1) stands in signoff/ota_fc.toml.
       The whole filter simulates the extraction with each transistor's fingers merged back into
       one device (tools/merge_fingers.py), since Magic's netlist made every transient about 1.7
       times as costly (design notes, item 35).
     - ``signoff run signoff/ota_fc.toml`` on commit 7f022b1: SIGNOFF PASS, DRC and LVS clean,
       ota_pm1 73.7, 71.1 and 75.0 degrees at tt, ss and ff against 60 (extracted layout), the
       planted via slip caught by LVS; the ota bench's largest side-to-side difference of the
       extracted capacitances 0.051 fF. tone at tt on the merged extraction: gain -0.0689 dB,
       THD -98.2 dBc, image -110.9 dBc, 0.545 mW, 459 CPU-seconds.
