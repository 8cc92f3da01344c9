# wicfilt CI times

Written from the last .ci/run on a clean clone (commit ea4668c, 2026-12-25, 8 cores, signoff
running up to 8 benches at once, the first integrator's banks and both OTAs extracted). `make
test` took 1201 s of wall time (20 minutes) and 121.1 CPU-minutes in its children (the shell's
`times` at the end of .ci/run: 120.1 user and 1.1 system). .ci/run samples the CPU seconds of
every process whose folder lies under build/ every 5 s (tools/cpu_sampler.tcl), so each figure can
be up to 5 s low, and `make times` (tools/bench_times.py) prints them beside each run's wall time.
The table below is what this run printed. The flow's OpenROAD and Yosys, Icarus, Magic and netgen
run outside the sign-off's run folders and are not in it, nor are the sampbank and ota_fc
sign-offs (about a minute each). The sampled runs add up to 112.5 CPU-minutes of the shell's
121.1.

A second .ci/run on a clean clone, of commit 54e06f9 (the same circuits, benches and decks; docs,
the datasheet generator, the bank's side-difference code shared with the OTA's, and blk_bias,
which CI does not run, changed), took 1262 s of `make test` and 127.2 CPU-minutes (125.9 user and
1.2 system), with every figure of the wicfilt sign-off equal to the first run's. A third, of
commit f09896f (the search's calibration configuration moved into one fixture that cal_gain and
the model's aeff deck include), took 1155 s and 119.5 CPU-minutes (118.3 user and 1.3 system),
again with every figure equal.

## Against the aim

The specification aims at 30 minutes for CI, and the project at 3 CPU-hours in all, so that a
2-core machine stays inside CI's 120 minutes. This run took 20 minutes on 8 cores and 121
CPU-minutes, so a 2-core machine needs about 61 minutes with both cores busy. Where the time goes
(sampled CPU):

| part | CPU-minutes |
|---|---|
| cal, 11 runs (tt, ss, ff and 8 samples at tt) | 51.3 |
| model bench, 3 corners | 22.1 |
| tone and tones, 3 corners each | 22.0 |
| stab and its planted fault, 3 corners each | 7.8 |
| run at tt | 6.9 |
| image bench and the planted bank fault, tt | 2.4 |
| noise | 0.1 |

## The attempts, in order

1. reltol 1e-3 on the long decks (cal, run, tone, tones) in place of 1e-4, after a same-corner
   comparison (the page "wicfilt simulator tolerance"): those benches fell from about 640 to 340
   CPU-minutes in CI, and .ci/run took 351 to 400 CPU-minutes in three runs (design notes, item
   26).
2. KLU in place of Sparse 1.3 on the same decks, cal cut from 38 to 31 us (the untrimmed offset
   taken from the hold deck instead), and the tone, tones and run windows started 2 to 3 us
   earlier, after a same-corner comparison (the page "wicfilt solver and cal length").
3. A time step cap of 2 ns in place of 1 ns on cal and run, after a same-corner comparison (the
   page "wicfilt time step cap"): cal took about a fifth less CPU over the same eleven runs.
4. ngspice's truncation error tolerance put back to its default on cal, run and tones: the logic's
   XSPICE devices make ngspice lower trtol from 7 to 1 for the whole circuit, and the decks now set
   xtrtol = 7. The step cap is 4 ns on cal and tones and 2 ns on tone and run, tone keeps trtol at
   1 (with 7 its image at ss moved by 13 dB), the tones deck reads a 5 us window of four other
   tones, and the run's window starts 1 us earlier (the page "wicfilt time step control"). The
   calibration's fifth integration cycle per bit (N_I = 5) came at the same time and moves CAL_DONE
   2.4 us later, so cal runs to 33.4 us in place of 31 us and run to 43.5 us in place of 42.1 us.
5. The planted bank fault (sampbank2_c2b_side_p_on_v1p) now fails a row of the project's own on
   the image bench, the block decks and the 200 draws without the model bench's transients, so it
   costs about a minute in place of 13 CPU-minutes; the locked image_model row stays on the model
   bench at every corner. The model bench itself now runs aeff.sp (the search's integration gain at
   its corner), which adds about 3.5 CPU-minutes a corner.

Two changes of this run cost time rather than save it: both OTAs are simulated from their
extraction, and the search integrates one clock period more per bit. Magic's netlist of the drawn
OTA, with a transistor for every finger and dummy, made each whole-filter transient about 1.7
times as costly (design notes, item 35), so the whole filter takes the extraction with the fingers
merged back into the schematic's devices, which costs about a fifth more than the schematic.

Earlier clean-clone runs for comparison: d7e75ef (before the second and third attempts) took 2813
s and 293 CPU-minutes, with cal at tt 954 CPU-seconds and run 1194; be8ea2e (after the third)
took 2343 s and 224 CPU-minutes, with cal at tt 594 and run 916; bd45fa6 (the same decks as
be8ea2e) took 2158 s and 205.5 CPU-minutes, which sets the machine's own spread at about 10 %.


## Each run

| bench | point | wall time (s) | CPU (s) |
|---|---|---|---|
| cal | tt_027C_1v80 | 255 | 251 |
| cal | tt_027C_1v80_sample_1 | 281 | 277 |
| cal | tt_027C_1v80_sample_2 | 270 | 258 |
| cal | tt_027C_1v80_sample_3 | 290 | 281 |
| cal | tt_027C_1v80_sample_4 | 292 | 281 |
| cal | tt_027C_1v80_sample_5 | 294 | 287 |
| cal | tt_027C_1v80_sample_6 | 310 | 301 |
| cal | tt_027C_1v80_sample_7 | 281 | 274 |
| cal | tt_027C_1v80_sample_8 | 297 | 292 |
| flow | tt_027C_1v80 | 125 | not sampled |
| image | tt_027C_1v80 | 79 | 73 |
| logic | tt_027C_1v80 | 34 | not sampled |
| model | tt_027C_1v80 | 498 | 470 |
| noise | tt_027C_1v80 | 4 | 2 |
| reset | tt_027C_1v80 | 0 | not sampled |
| run | tt_027C_1v80 | 422 | 412 |
| stab | tt_027C_1v80 | 118 | 110 |
| tone | tt_027C_1v80 | 359 | 348 |
| tones | tt_027C_1v80 | 117 | 113 |
| cal | ff_085C_1v90 | 281 | 276 |
| cal | ss_n40C_1v70 | 307 | 298 |
| model | ff_085C_1v90 | 440 | 418 |
| model | ss_n40C_1v70 | 460 | 439 |
| noise | ff_085C_1v90 | 7 | 2 |
| noise | ss_n40C_1v70 | 5 | 3 |
| stab | ff_085C_1v90 | 52 | 48 |
| stab | ss_n40C_1v70 | 108 | 106 |
| tone | ff_085C_1v90 | 319 | 312 |
| tone | ss_n40C_1v70 | 347 | 337 |
| tones | ff_085C_1v90 | 116 | 108 |
| tones | ss_n40C_1v70 | 106 | 101 |
| fault integ2_crossed_feedback, stab | ff_085C_1v90 | | 49 |
| fault integ2_crossed_feedback, stab | ss_n40C_1v70 | | 76 |
| fault integ2_crossed_feedback, stab | tt_027C_1v80 | | 76 |
| fault sampbank2_c2b_side_p_on_v1p, image | tt_027C_1v80 | | 69 |
| all sampled in this sign-off | | | 6748 |
