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
     - tones: @R1@
   * - R2
     - Switched capacitors on the OTA under trim collapse its open-loop gain during the search.
     - high
     - Every left plate sits on VCM during calibration, so no switched capacitor loads an OTA
       output. The CMFB refresh is parked during each integration (chold).
     - blk_calgain at tt (schematic): @R2@
   * - R3
     - A sign-only search truncates, leaving up to 1 LSB.
     - high
     - Half-LSB cell during the search, so the search rounds.
     - ``tests/rtl/sar_search_tb.sv``: @R3@
   * - R4
     - The ports could not build the damping path or the calibration mode, and a crossed
       comparator tap gives positive feedback.
     - high
     - V1 on sampbank, CAL and HOLD on clkgen, the comparator mux on each OTA's own outputs.
     - blk_bank at tt (schematic): @R4@
   * - R5
     - Calibration starting on the reset edge decides the MSB before the analog side is ready.
     - medium
     - A settle state of 24 cycles (4.8 us), at least twice the measured start-up.
     - cal start-up in the sign-off run; ``make powerup`` (RST_N at supply 90 %, CLK 2 us late,
       three corners, wicfilt power-up order): @R5@
   * - R6
     - Standard-Vt switches and the input pair lose headroom at ss, -40 C, 1.7 V.
     - high
     - Low-Vt switches and input pair.
     - tone at ss, ``make crossings``: @R6@
   * - R7
     - An unknown comparator answer or a search that never ends fails silently.
     - medium
     - The logic decides on ``cmp === 1``; the benches print failing figures when CAL_DONE never
       rises.
     - ``tests/rtl/sar_search_tb.sv`` and tests/py: @R7@
   * - R8
     - CI time has no budget, and cal dominates it.
     - medium
     - Per-bench times recorded from each full run; speed-ups taken only with a same-corner
       comparison.
     - wicfilt CI times: @R8@
   * - S1
     - The CMFB is never refreshed before or during the first calibration.
     - high
     - The CMFB has its own hold, parked only from release to strobe.
     - cal in the sign-off run (first calibration after power-up): @S1@
   * - S2
     - The trim range was computed from the hot LSB, so it is too small cold.
     - medium
     - The LSB now follows gm, so range and LSB hold at every temperature (see S3).
     - blk_lsb (schematic): @S2@
   * - S3
     - A code found cold is wrong hot, since the trim current mirrored IREF while gm falls with
       temperature.
     - high
     - The DAC's unit current comes from a fifth-scale replica of the input pair driven by a
       resistor-ratio input (bias cell), so the LSB follows gm.
     - blk_lsb at tt, -40 C and 85 C; ``make replay`` (wicfilt trim replay): @S3@
   * - S4
     - The common-mode loop was not checked in calibration, where the OTA loses most of its load.
     - high
     - CA stays on OTA1's outputs in calibration.
     - stab, four configurations per corner: @S4@
   * - R9
     - A shorted OTA output is not a differential zero, so a plate on it puts the other OTA's
       offset into the code.
     - high
     - Every signal-side plate of both banks sits on the VCM net inside the bank during
       calibration (CAL holds the Z switches closed and the signal switches open).
     - blk_clk (cal_ok at three corners), offset_trimmed, offset_trimmed_mc: @R9@
   * - R10
     - The trim range no longer covers what OTA2 nulls once q2/C2 is in the code.
     - medium
     - The injection is cut at its source (single nfet right-plate switches, C2 and CB doubled),
       so what the search nulls is still the OTA offset within a few percent.
     - blk_bank (10 samples) and blk_lsb: @R10@
   * - R11
     - The search configuration differs from normal mode (charge split, non-overlap window), so
       the search may miss part of the injection.
     - medium
     - Source cut first; no static dummy was needed.
     - capture at tt, ss and ff, 8 samples each: @R11@
   * - R12
     - A code found cold cannot hold hot once it carries the injection, which follows the
       switches' overdrive.
     - medium
     - Keep the injection small at its source.
     - ``make replay``: @R12@
   * - R13
     - OTA2's free virtual ground settles slowly, so bit 5 sees only part of q2/C2.
     - low
     - Both banks switch from the start of the settle state: bank 2 has switched for 72 cycles
       before OTA2's first trial. C2 doubled also doubles its pull.
     - cal cycles and offset_trimmed_mc: @R13@
   * - N1
     - The 31-to-32 step error is a sigma, but the budget books it as a bound. In this search it
       adds in full to the residual, so a 4.5-sigma DAC part with a 4.5-sigma comparator could
       reach 1.3 mV at the output.
     - medium
     - Longer DAC units (0.6/20) give 0.18 LSB sigma, and the LSB is smaller (0.135 mV at tt
       against 0.178). A six-bit binary DAC with 0.06 LSB sigma would need about 35 pF of unit
       gate on VBD, which the start-up row cannot afford, so the tail is accepted and measured.
     - blk_dac (10 and 30 samples), offset_trimmed_mc, ``make mc`` (not built yet): @N1@
   * - N2
     - The start-up figure did not read the DAC's gate line, while the search needs the unit
       current by bit 4 (8.5 us after a release at supply 90 %).
     - medium
     - The cal bench's start-up figure now waits for VBD within 0.5 mV too, and the stronger
       gm-referenced leg settles in about 2 us.
     - blk_bias, cal start-up, ``make powerup``: @N2@
   * - N3
     - The right-plate switches are single nfets, where the specification describes the filter as
       built from transmission-gate switches.
     - low
     - Kept as a stated deviation: these switches never carry the signal, both their nodes stay
       within millivolts of VCM, and the pfet is the larger injection source (its Vt mismatch
       coefficient is twice the nfet's). Every signal switch is still a transmission gate.
     - The reviewer's checks at ss -40 C: 6.3 kohm at 0.85 V, settled within 1 uV in the phase;
       @N3@
