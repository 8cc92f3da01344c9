# wicfilt design notes

Each design failure met so far, with its cause and fix (or why it is still open). Figures name the
run that made them and say whether the drawn bank was its schematic or its extracted layout. A
"run" is `signoff sim signoff/wicfilt.toml BENCH --corner CORNER` unless it says otherwise.

## Whole filter

1. **OTA1's common-mode loop had a negative phase margin in calibration.** Cause: in calibration
   the integrating capacitors were switched off the OTA outputs and every bank was parked, so
   OTA1's outputs carried only the comparator mux, the parked switches and wires (about 0.1 pF).
   The folded cascode's CM loop is compensated by its load; with that light load a capacitive
   feed-through kept the loop gain near +10 dB up to 1 GHz, where it crossed with -248 degrees
   (stab at tt: pmcm1 -66 degrees, OTA2, which keeps the 1 pF output load, 74 degrees). Fix: the
   feedback switch FBEN now sits on the virtual-ground side of CA and CB, and CAL parks their
   virtual-ground plates on VCM, so in calibration CA (0.69 pF per side) stays on OTA1's outputs as
   a load, and CB on OTA2's. The integrator reset IRST is no longer on during calibration (it would
   short the outputs to VCM through the parked caps). stab at tt after the fix: pmcm1 78.0
   degrees in calibration, 79.1 in normal mode. The longer load made the search's integration 4
   clock periods (N_I = 4) to keep A_eff >= 400.
2. **Switch charge-injection mismatch in the banks gave an offset that the trim could not see.**
   The first cut trimmed the OTAs with the banks parked, so the differential charge that mismatched
   right-plate switches inject into the virtual grounds was never trimmed: 1.5 mV sigma at the
   output (blk_bank, 10 samples, schematic), and 2 of 8 samples of offset_trimmed_mc outside
   +-1 mV (-1.053 mV at worst). Fix, in two steps. The injection was cut at its source: the
   right-plate switches, which never carry the signal, became single low-Vt nfets (W 2 in bank 1,
   W 1 in bank 2, L 0.15) instead of W 6 and W 1 transmission gates at L 0.35, and C2 and CB were
   doubled. blk_bank at tt, 10 samples, extracted bank: the injection offset is now 0.113 mV sigma at the output (vos_inj_mv -0.188 to +0.176 mV). Then the search was made to see what is
   left: during calibration both banks keep switching with every left plate on VCM, and each
   virtual ground is free, so each OTA integrates its own offset plus the displacement that its
   bank's injection gives its virtual ground. The capture bench compares the two (8 samples a corner, extracted bank): what the search leaves is 0.0036 mV sigma at tt, 0.0022 at ss and 0.0051 at ff, within the review's 0.045 (R11), once the bench waits out the free virtual grounds' start transient (item 24). With both steps, cal at tt over 8 samples trims to -0.132 to +0.333 mV (clean-clone sign-off run, extracted bank), so offset_trimmed_mc is met.
3. **The calibration logic ran at twice the clock rate** (cal at tt: 56 cycles where the search
   has 125; the bypass took 2.5 cycles instead of 4). Cause: the adc_bridge that reads CLK for the
   logic had a band between in_low (0.35 vdd) and in_high (0.65 vdd) in which it reports an unknown
   level; each clock edge reached Icarus as 0 -> x -> 1, and Verilog counts both steps as rising
   edges. A standalone d_cosim deck shows it only where a time point falls inside the band (a
   source behind 50 ohm), which is why a first check with an ideal source did not. Fix: one
   threshold at vdd/2 (in_low = in_high), so no unknown level is ever reported; cal at tt then
   counts 125.0 cycles.
4. **The trimmed offset of a part with no mismatch was half an LSB** (cal at tt: -0.354 mV after
   trim, +0.354 mV untrimmed, codes 31 and 31). Cause: offset binary with 64 codes has no zero:
   I_IP - I_IN = (2c - 63) Iu is an odd number of units, so an OTA with no offset trims to +-1/2
   LSB, (G1 + G2) x 0.089 mV = 0.33 mV at the output, a third of the limit spent before any
   mismatch. Fix: one fixed unit always on IN (MUZ in trimdac), so I_IP - I_IN = (2c - 64) Iu and
   mid-scale 100000 is exactly zero; the half-LSB cell still shifts the search by half a step.

## Blocks

5. **ota_fc: offset 1.5 mV sigma** with a 30/1 input pair and 60/2 loads. Cause: too little gate
   area for the low-Vt pair. Fix: a 100/2 pair (nf = 20) and long current sources; blk_ota_os at tt,
   50 samples: sigma 0.570 mV.
6. **ota_fc: phase margin 44 degrees at a 100 uA tail** (unity feedback, 1 pF). Cause: the large
   input pair's capacitance at the folding nodes. Fix: 66 uA tail, 55 uA top sources; 52.8 degrees
   in unity feedback (still under 60, open for a unity-feedback use), but 75.9 degrees at OTA1's
   feedback factor and 69.6 at OTA2's (blk_ota at tt), and 85.2 / 76.6 degrees in the filter (stab
   at tt), where the locked rows judge it.
7. **ota_fc: each top source (55 uA) carries less than the whole tail (66 uA)** (open). Under a
   full slew one cascode branch cuts off. The slew (21 V/us falling into 1 pF, blk_ota at tt) is
   ample for the steps of this filter, but the architecture's rule "folding current > tail
   current" is not met. Not mended, since it costs no row: with the whole filter on transistors
   and the bank extracted (clean-clone sign-off run), tone's THD for the 100 kHz, 1 Vppd tone is
   -100.9 dBc at tt, -82.6 at ss and -97.7 at ff against -60, and its gain error at most -0.057 dB
   against +-0.25; a slewing OTA would show there first.
8. **bias: VBN floated** (the IREF diode fed the mirrors directly): a singular matrix. Fix: VBN
   from its own cascoded diode fed from VBP.
9. **bias: VBPC at 0.46-0.57 V** left the top PMOS with 0.16-0.22 V across it. Fix: the VBPC diode
   at W/L 1/2 gives 0.33 V (0.31 V across the top PMOS).
10. **bias: a plain-diode VBP reference against cascoded copies** gave VBD 1.57 uA instead of 1.0.
   Fix: cascoded diodes for VBP and VBN, VBD source length set; blk_bias at tt: 1.004 uA.
11. **bias: VBCM replica off by 36 mV of output common mode.** Fix: replica sink width set at tt.
12. **cmfb_sc: output common-mode error -8 mV at tt, -16 mV at ff** (blk_cmfb), from switch charge
    injection on the one-unit refresh caps (two units per Cs would about halve it), and a
    drift of 8 mV per 10 us with HOLD at ff. Not mended, since it costs no row. blk_cmfb
    (schematic, this revision): -7.8, -3.3 and -15.5 mV at tt, ss and ff, and -1.5, +2.3 and
    -9.0 mV over 10 us of HOLD. The search holds the refresh for 5 clock periods (1 us) per bit,
    about 0.9 mV of common-mode drift at ff, and the differential offset does not follow it: cal
    with no mismatch trims to 0.0001 mV at ff and 0.0008 mV at tt with codes 32/32 (clean-clone CI
    run of be8ea2e, bank extracted), and the hold deck with mid-scale codes gives 0.0008 mV at tt
    (run hold_tt, trim replay page). The common-mode error takes 16 mV from the output swing at ff,
    where tone's THD is -96.8 dBc (same CI run). The capture bench's earlier miss at ff
    (design review R11) was the bench's own start transient (item 24), not the CMFB.
13. **strongarm: an SR latch of NAND gates driven directly by the latch nodes gave wrong
    decisions at +-5 mV.** Cause: the latch's input load depends on its held state, so it favoured
    its last result. Fix: inverter buffers and a NOR latch; blk_cmp: all decisions right at the
    three corners.
14. **strongarm: low-Vt pair W=4 L=0.5 gave 7.5 mV offset sigma; a standard-Vt pair took 17 ns
    (tt) and 68 ns (ss) at input common mode 0.6 V.** Fix: low-Vt pair W=10 L=2; blk_cmp_os at tt,
    30 samples: 2.37 mV sigma; blk_cmp: 4.6 ns at tt, 7.1 ns at ss.
15. **trimdac: 31-to-32 step error 0.30 LSB sigma** (blk_dac at tt, 10 samples, worst 0.45 LSB)
   against 0.25. Cause: too little unit area at L = 8, and the longer units that fix it put more
   gate on VBD than the 1 uA leg could charge in the start-up row. Fix: units W 0.6 L 20 (0.183
   LSB sigma over 10 samples, 0.184 over 30, worst +0.45 LSB; blk_dac at tt), fed by the new
   gm-referenced VBD leg (note 19), which settles in 2.0 us at tt (blk_bias; 2.1 ss, 1.8 ff).
16. **trimdac: equal-width steering switches gave a systematic -0.08 LSB step error.** Cause: each
    bit's drain voltage depended on its current. Fix: switch widths in proportion to the bit weight.
17. **clkgen: BSIM "u0 not positive" fatal error** with nfet_01v8 W=6 nf=3 L=0.15 (2 um fingers
    at this length have no valid bin). Fix: nf = 2.
18. **sampbank bench: .meas integ of the virtual-ground source current over the switching
    spikes** was 0.3 % low at nominal and scattered 1 % under mismatch. Fix: the charge is read
    from a 10 pF meter capacitor fed by a copy of the current.
19. **trim current fixed while gm falls with temperature** (second review, case S3). The DAC units
   mirrored IREF, so a code found at -40 C was wrong at 85 C. Fix: the DAC's gate line VBD now comes
   from a fifth-scale replica of the OTA's input pair whose inputs sit one resistor segment apart
   on a string of 61 equal res_high_po segments (VDD/61), so the unit current follows the pair's
   gm. blk_lsb: 0.1351, 0.1347 and 0.1342 mV at tt and -40, 27 and 85 C; 0.1250 and 0.1233 mV at
   ss; 0.1453 and 0.1450 mV at ff. The LSB scales with VDD on purpose (the pair sees VDD/61), by
   +-5.6 % over the supply range, which the search absorbs since it runs at the supply it trims
   for. A first version without cascodes on the replica's drains moved 7 % from -40 to 85 C.
20. **clkgen: non-overlap 4.12 ns at ss after the Z phases were added** (blk_clk, budget 2 to 4
   ns). Cause: the NOR3 that makes Z1 and Z2 loaded the slow delay-chain node D1 with a W 6 pfet.
   Fix: W 3 pfets and W 0.5 nfets in the NOR3; blk_clk: non-overlap 3.20 ns at tt, 3.91 ss, 2.76
   ff (before the re-centring of item 25), Z lagging P by at most 0.39 ns (ss), cal_ok and hold_ok at all three corners.
21. **The extracted bank delivers 5.5 % more charge than its schematic** (blk_bank at tt, extracted
   layout: k_c1 7.384, k_c3 -7.384, k_cq -6.330 against 7.000, -7.000, -6.000). Cause: Magic's
   extraction finds about 2.6 fF between the plates of each generated MIM unit besides the device
   itself (4.9 %), from the unit's own metal4 strap over its metal3 plate, plus 0.6 % of real
   wiring. It is not mended: k1, k3 and kQ scale together, so the DC gain stays at k1/k3 and the
   equations move the -3 dB frequency by -0.25 % (model/coefficients.py's f3db with the three
   coefficients 5.5 % up: 499.1 kHz against 500.4 kHz). That figure holds only while all three
   rise alike. On the mirror-image drawing (item 28) kQ rose 6.1 % and k3 5.8 % (blk_bank at tt on
   b4be017, extracted layout: k_c1 7.396, k_c3 -7.406, k_cq -6.367), and the same equations give
   496.9 kHz, 0.70 % low, as the transistors show (tones: 496.05 to 497.25 kHz, clean-clone CI run
   of be8ea2e, bank extracted). Drawing CA as units of the bank's own array is the fix in view.
22. **The bank image was -84 dBc in the first drawing** (bank at tt, extracted layout). Cause: a
   metal4 strap overlapped a unit's metal3 tab on unequal numbers of C1 units in set A and set B.
   Fix: the metal3 tab moved aside; bank at tt: -110.1 dBc (ss -105.4, ff -109.9). With clkgen re-centred (item 25) the bank gives -110.7 dBc at tt, -119.3 at ss and -109.5 at ff (clean-clone sign-off run of c5aaf85).
23. **The logic kept no reset when CLK started after RST_N rose** (power-up order, design review
   R5; a short copy of cal_clklate at tt, 3.2 us, schematic bank). Cause: the reset was
   synchronous, so with no clock edge while RST_N was low the flip-flops kept their unknown power-up
   state, and every logic output sat at the bridge's unknown level once the clock ran. Fix: RST_N
   low now resets the logic asynchronously, and only its release passes two flip-flops on CLK. The
   same short run then gave the reset values (IRST 1.8 V, CAL 0) at 1.5 us, before any clock edge,
   and the settle state at 3.1 us. The logic's reset bench now lowers RST_N with no clock and
   checks every output before the first edge (the old logic gives 25 unknown output bits there).
24. **The capture bench showed a scatter at ff, 85 C that the search does not have** (capture, 8
   samples a corner, bank extracted: 0.0498 mV sigma at ff against the 0.045 that design review
   R11 allows, 0.0036 at tt and 0.0022 at ss). Cause: the bench averaged the free virtual grounds
   over its third microsecond, while they were still settling from the operating point. Behind
   1 Tohm that starting point is poorly defined, and at ff, 85 C OTA2's inputs start 2.2 mV apart
   in sample 2 (averaged over 0.5 to 1 us). The difference decays with a time constant of about
   0.5 us (five phases), so 0.13 mV was left at 2 us. In a copy of the deck run to 8 us, sample 2's
   seen2 is +0.068 mV over 2 to 3 us, -0.029 over 4 to 5 us and -0.032 over 7 to 8 us, where
   normal mode gives -0.032. At 27 C the same copy gives -0.032 to -0.033 in all three windows. In the filter bank 2 switches for 72 cycles before OTA2's
   first trial, so the search never sees this transient. The earlier finding that replacing OTA2 by
   its input capacitance removed the scatter fits this, since that changes the starting point, but
   it was not rerun.
   Fix: the capture bench now averages over the sixth microsecond. What the search leaves is then
   0.0051 mV sigma at ff (-0.046 to -0.029 mV), 0.0036 at tt and 0.0022 at ss (capture, 8 samples a
   corner, bank extracted, commit 963650c).
25. **clkgen: non-overlap 4.19 ns and lead 2.04 ns at ss, 85 C, 1.7 V** (make crossings, blk_clk;
   budget 2 to 4 ns and 1 to 2 ns). The chain and feedback delays spread by about 1.8x from ff,
   -40 C, 1.9 V to ss, 85 C, 1.7 V, and they sat high in the budget, so the slow end missed it.
   Fix: the chains CH1a..d and CH2a..d went from L 0.6 to 0.57 and the feedback inverters FB1a/b
   and FB2a/b from L 1.0 to 0.89, alike in both phases, which centres both figures on a ratio
   scale. Over the crossings the lead now runs from 1.05 to 1.91 ns and the non-overlap from 2.13
   to 3.74 ns, about 5 % inside each bound, with hold_ok and cal_ok at every one (tt 1.43 and
   2.87 ns; make crossings, schematic). The shorter phases at ss also lowered the drawn bank's image
   there from -105.4 to -119.3 dBc (bank, clean-clone sign-off run of c5aaf85, extracted layout).
26. **CI took 82 to 94 minutes** (clean-clone .ci/run, 8 cores), against the specification's aim of
   30. Cause: eleven cal runs and the run bench, whole-filter transients of 38 and 45 us with the
   logic in the loop. Step taken: the long decks (cal, run, tone, tones) run at reltol = 1e-3,
   set once in the bench fixture that only they include, over the configuration's 1e-4. Against 1e-4, at the same corners and samples, every trim code stays
   the same and no figure moves by more than a tenth of its margin (largest: offsets by 3 uV, THD
   by 0.34 dB at tt, image by 2.5 dB at ss at -117 dBc; "wicfilt simulator tolerance"). Their CPU
   time in CI falls from about 640 to 340 CPU-minutes; .ci/run on a clean clone
   then took 52, 58 and 51 minutes (351, 400 and 355 CPU-minutes) in three runs, which still misses
   30 ("wicfilt CI times").
27. **The tones bench read the -3 dB point 0.35 to 0.7 % high.** Its post script took each tone's
   gain against the 100 kHz tone and interpolated the crossing quadratically in (log f, dB)
   through 400, 500 and 600 kHz. On the loop's own equations with the chosen units that gives
   502.1 kHz where the loop's point is 500.36, and at tt the tones row read 501.56 kHz where the
   model bench's transistor transient reads 498.14 (model at tt, bank extracted). Cause: the
   quadratic in log f is not the shape of the response, and the test allowed 0.5 % on a
   continuous-time Butterworth. Fix: the loop is all-pole, so 1/|H|^2 is exactly a quadratic in
   cos w and three or more tones fix it. The tones post now uses that fit, the same one that the
   model bench uses, and its tests check it to 1e-5 on the loop's own response.
28. **The drawn bank left an offset that the trim never saw** (design review, third round, T1).
   With no mismatch, cal trimmed the extracted bank to 0.108 mV at tt, 0.035 at ss and 0.231 at ff
   with codes 32/32, against 0.0001 mV with the schematic bank. Cause: the array was
   common-centroid between sets A and B, but sides P and N were not mirror images. Side N's columns
   lay outside side P's, so its tracks and feeds crossed side P's columns and not the reverse, and
   the dummy ring's drop to VSS passed over side P's right-plate switches only. The extracted
   netlist had 10.2 fF between LCQBP and LC1BN against 0.8 fF for its mirror, and 32.1 fF from RAP
   to VSS against 25.4 fF from RAN. Fix: side P now fills the lower half of the array with its own
   switch row, and side N is drawn as its mirror image about the horizontal centre line, so every
   crossing, strap and feed has its twin. The nets that both sides share (VCM, the supplies and the
   phases) rise to the centre line beyond the columns. The bank bench now prints the largest
   side-to-side difference of the extracted capacitances and the differential charge delivered with
   the input at VCM. On the first drawing (the layout of commit 125d896, same bench) these read
   9.4 fF and -0.012 fC per phase at tt (-0.011 ss, -0.012 ff), and on the new one 0 fF and at most 7e-10 fC at the three corners (bank,
   extracted layout, `signoff run signoff/sampbank.toml` on commit 480cb52, SIGNOFF PASS). Cal with
   no mismatch on the extracted bank now gives 0.0008 mV at tt, 0.0014 at ss and 0.0001 at ff, codes
   32/32 at every corner (`signoff sim signoff/wicfilt.toml cal --corner
   tt_027C_1v80,ss_n40C_1v70,ff_085C_1v90 --samples 0 -j 3` on commit 480cb52). The cost is in
   the two rows where both sets' tracks cross the whole array. These are balanced between sets A
   and B row against row, not mirrored, so the bank image rose from -110.7 to -90.9 dBc at tt (-91.3
   ss, -89.6 ff, 34 dB inside the stretch limit), and the drawing grew from 14,600 to 18,630 um^2.
29. **OTA2's integration gain in calibration is below its budget** (make calgain on 9cadd15,
   blk_calgain at the sign-off corners, bank extracted). The architecture asks for A_eff >= 400
   at every corner, so that a 4.5-sigma comparator offset stays under 0.2 LSB. Run to its end
   on the whole open-loop filter, blk_calgain gives 385, 368 and 395 for OTA2 at tt, ss and ff
   (511, 477 and 532 for OTA1), and on the mirror-image bank 386, 369 and 396 (518, 483 and 541
   for OTA1; make calgain on d0be884). The formula A0 (1 - exp(-w_u t / A0)) into 0.3 pF had given 870
   to 1010. Cause: OTA2 integrates into the 1 pF ADC load and the switching banks, so its unity
   gain frequency at that load is near 70 MHz and 900 ns of integration stays close to w_u t.
   With the comparator's measured offset sigma of 2.37 mV, the 4.5-sigma term is 29 uV at ss, or
   0.23 LSB, against the budget's 0.2. The trimmed offset is still well inside its row (the
   mismatch record's worst is +0.214 mV, make mc on c149328 and again on 96eb3c4, bank extracted). Not mended yet:
   one more integration cycle (N_I = 5, 12 more cycles of calibration) would give about 440 at ss
   by the same formula, and it is on the pending list. Fix: N_I = 5, so each OTA integrates for
   1100 ns. blk_calgain then gives 463.2, 442.2 and 474.0 for OTA2 at tt, ss and ff (619.5, 575.3
   and 644.2 for OTA1), and blk_strobe's decisions are right at every corner (make calgain on
   ff83660, bank extracted). The 4.5-sigma comparator term is 24 uV at ss, or 0.19 LSB.
   Calibration takes 137 clock periods instead of 125.
30. **The datasheet gave the last of a corner's figures, not the worst** (tools/datasheet.py, the
   datasheet made from the clean-clone CI run of d7e75ef). stab prints each margin once for each
   loop configuration at a corner, and the table kept only the last value printed there: pm_cm1
   read 83.92 deg at tt where its worst configuration gave 82.71. Cause: the reader of signoff's
   values kept one value per row and corner. Fix: it keeps them all and the cell gives the one
   nearest the row's limit, with tests that give the values in both orders; the datasheet of the
   clean-clone CI run of be8ea2e now gives pm_cm2 74.04 deg at ss (light ADC load, calibration)
   where the old reading would have given the last configuration's 74.15.
31. **The logic bench could not fail for slips in the integration length, the settle state or the
   bank holds** (design review, fourth round, U1). Copies of the RTL with N_I = 2, with N_W = 1,
   or with hold raised and chold never raised during the search each gave failures = 0 over its
   2020 cases. Cause: the model's comparator had no offset, so the open-loop output had the
   offset's sign after any integration time, the model had no start-up, and it read neither hold
   nor chold in calibration. Fix: the model builds each integration phase by phase with A_eff at
   t_aeff, parks the injection term while hold is high, and gives the comparator no valid input
   (x) after an integration that overlaps the start-up after RST_N or runs with chold low. The
   bench runs at the typical parameters of tests/cases/logic_tt.par with the comparator's 4.5-sigma
   offset on each side and checks the sequence itself (integration time, settle, hold, chold,
   sel). The three copies now fail (wicfilt blocks, section 5, logic bench), and N_I = 2 is
   planted as cal_integration_two_cycles. With an injection term in (a trial set of -0.01 mV on
   OTA1), a tie between two codes no longer landed exactly on the trip point after rounding, and
   the bench's dead-band pass failed 56 checks at such ties. The reference pass now puts the trip
   point 1 nV up, so that a tie answers 0 there as the logic takes an x.
32. **CAL_EN entered the state machine unsynchronised, and the SDC timed it as a clocked input**
   (design review, fourth round, U4). A change of CAL_EN near the edge that leaves S_RESET could
   split the registers that S_RESET sets from it (state in S_SETTLE with cal low and irst high).
   Fix: one register samples CAL_EN at every edge until the reset synchroniser lets go and holds
   it after, so the state machine acts at the third rising edge after RST_N rises on the value
   taken at the second, and the SDC puts a false path on cal_en. The reset bench, tests/rtl and
   the model's known answers pass on it (commit 7822a99 onward).
33. **The flow did not time at the kit's extreme views** (design review, fourth round, U3).
   config.mk said that the kit had no view inside the filter's range, but ss_n40C_1v76 and
   ff_n40C_1v76 are, and setup was timed at ss_100C_1v60 where ss_n40C_1v60 is slower (temperature
   inversion), hold only at ff_n40C_1v95. Fix: the flow repairs and times setup at ss_n40C_1v60
   and hold at both ff_n40C_1v95 and ff_100C_1v95, and the fast rows take the worse of the two
   fast views (wicfilt blocks, section 5, place and route).
34. **The first drawing of ota_fc failed DRC** (licon.2, 34 errors in KLayout's deck and in
   Magic's; `signoff run signoff/ota_fc.toml --only drc,lvs` on the drawing before commit
   e1ea7b5, which was never committed). Cause: the PMOS cascode row sat on the top sources' ring
   and the sink row on the NMOS cascodes' ring, so that their rings coincided as they do within a
   row. Rows of unlike widths place their ring contacts on different grids, and the contacts of
   the two rings came closer than 0.17 um. Fix: such rows keep 0.5 um between their boundaries,
   which still merges the n-wells of the two PMOS rows. Zero errors since, and LVS matched from
   the first drawing.
35. **The extracted OTA made the whole-filter transients about 1.7 times as costly.**
   tone at tt took 650 CPU-seconds with ota_fc extracted (commit 73e0860) and 381 with its
   schematic (a copy of signoff/wicfilt.toml without the OTA's layout key), run on the same
   machine, one after the other, with the same 37,400 time points (`/usr/bin/time -v signoff sim
   ... tone --corner tt_027C_1v80 -j 1`, user plus system). The clean-clone CI run of be8ea2e
   gave 392. Cause: Magic extracts every finger and every dummy as a transistor of its own, so
   each copy of the OTA has 87 transistors where the schematic has 11, and the filter has two
   copies (stab has four). Fix: the whole filter simulates the project's own extraction
   (signoff's extracted key), Magic's netlist with each transistor's fingers merged back into one
   device of the schematic's width and nf, the junction areas kept per net, and the tied-off
   dummies left out (tools/merge_fingers.py, `make extracted`): 11 transistors and Magic's 76
   capacitors. tone at tt then took 459 CPU-seconds on a quiet machine with the same figures
   (gain -0.0689 dB, THD -98.2 dBc, image -110.9 dBc, 0.545 mW; commit ba96386). The OTA's own
   sign-off (signoff/ota_fc.toml) still simulates Magic's netlist as it is.
36. **The model bench stopped once the OTA was drawn** (model at tt on commit 57715b6: "ngspice
   reported 'Error' on ota"). Cause:
   benches/blocks/ota_ac.sp, whose A0 and unity-gain frequency the model takes, printed the gm of
   MIP through a device probe, and the extracted netlist numbers its devices afresh, so there is
   no MIP to probe. Fix: the deck no longer prints that gm (commit 493cbfe), and the model bench
   runs again (image_model -92.69 dBc, model_f3db 0.109 % at tt). The input capacitance that the
   model later took through the same kind of probe now comes from the input's AC current. blk_bias
   read the tail and top-source currents through such probes too. It now reads a top source as
   half of OTA1's supply current and judges its start-up by VBN in place of the tail current
   (blk_bias at tt on the drawn OTA: 54.6 uA, start-up 1.98 us).
