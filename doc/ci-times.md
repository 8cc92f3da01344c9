# wicfilt CI times

Written from the run folders of the last .ci/run on a clean clone (commit be8ea2e, 2026-12-25, 8
cores, alone on the machine, signoff running up to 8 benches at once, the first integrator's banks
extracted): the wall time of each run by tools/bench_times.py (`make times`), and the CPU seconds
of its ngspice processes from `ps`, sampled every 20 s from the start of the run (so up to 20 s
low, and a run shorter than 20 s may have no sample). The model bench's CPU is the sum of its
decks. .ci/run took 2346 s from start to end, and `make test` 2343 s of it (39 minutes) and 224
CPU-minutes in its children (the shell's `times` at the end of .ci/run: 222.7 user and 1.6
system). The spec group of the wicfilt sign-off took 1661 s and its three planted faults 614 s;
the sampbank sign-off took about a minute, its three bank runs 45 CPU-seconds each. The flow's
OpenROAD and Yosys processes, Icarus, Magic, netgen and the Python post scripts were not sampled;
they make up most of the 15 CPU-minutes between the sampled 210 and the shell's 224.

A second .ci/run on a clean clone, of commit bd45fa6 (the same circuits, benches and decks; only
docs and the record scripts changed), took 2158 s of `make test` and 205.5 CPU-minutes (203.9
user and 1.5 system), with the same figures in every row. The two runs set the machine's own
spread at about 10 %; the table below is the first run's, whose CPU was sampled.

## Against the aim

The specification aims at 30 minutes for CI, and the project at 3 CPU-hours in all, so that a
2-core machine stays inside CI's 120 minutes. This run took 39 minutes on 8 cores and 224
CPU-minutes, 44 over, and stays open as ci-time in the pending list. On
2 cores it would need at least 112 minutes with both cores always busy, and its eleven cal runs of
10 to 12 CPU-minutes each leave little room to pack them. After the fourth attempt below, CI is
estimated at about 135 CPU-minutes, not yet measured. Where the time went in this run (sampled CPU):

| part | CPU-minutes |
|---|---|
| cal, 11 runs (tt, ss, ff and 8 samples at tt) | 118.5 |
| tone and tones, 3 corners each | 39.0 |
| model bench and its planted fault, 3 corners each | 27.8 |
| run at tt | 15.3 |
| stab and its planted fault, 3 corners each | 6.8 |
| noise, bank (sampbank sign-off) | 2.3 |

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

The run before the second and third attempts (the clean-clone CI run of d7e75ef, 8 cores) took
2813 s and 293 CPU-minutes, with cal at tt 954 CPU-seconds against 594 here and run 1194 against
916. What remained was mostly cal: its 31 us of whole-filter transient with the logic in the loop
is what the specification's power-up rows and eight mismatch samples need, so the fourth attempt
keeps its length and takes fewer time points for it.

## Estimate after the fourth attempt

No clean-clone CI run has been made since the fourth attempt. Each long bench was run once before
and once after it at the same corner, both on the N_I = 5 logic, with signoff sim on a machine
shared with other work (one or two of these runs at a time besides other whole-filter runs, a load
of 3 to 7 on 8 cores). The CPU seconds of each pair, user and system from /usr/bin/time:

| bench | point | CPU before (s) | CPU after (s) | after / before |
|---|---|---|---|---|
| cal | tt_027C_1v80 | 788 | 361 | 0.46 |
| cal | ss_n40C_1v70 | 712 | 255 | 0.36 |
| cal | ff_085C_1v90 | 586 | 283 | 0.48 |
| cal | tt_027C_1v80, no mismatch and samples 1 and 2 (three runs) | 1528 | 801 | 0.52 |
| tone | tt_027C_1v80 | 521 | 449 | 0.86 |
| tone | ss_n40C_1v70 | 508 | 444 | 0.87 |
| tone | ff_085C_1v90 | 498 | 385 | 0.77 |
| tones | tt_027C_1v80 | 513 | 121 | 0.24 |
| tones | ss_n40C_1v70 | 466 | 95 | 0.20 |
| tones | ff_085C_1v90 | 381 | 93 | 0.24 |
| run | tt_027C_1v80 | 1194 | 343 | 0.29 |

Every figure of the long benches in these runs stayed within a tenth of its margin to its row
(the page "wicfilt time step control", which also lists what was not compared).

The estimate scales each part of the table above by its measured ratio, averaged over the corners
that were run, and cal and run also by their longer transients for N_I = 5 (33.4 against 31 us and
44.5 against 42.1 us; the fourth attempt's ratio is taken against 44.5 us). The model bench and
its fault, stab, noise, bank and what was not sampled keep their figures:

| part | be8ea2e (CPU-minutes) | factor | estimate (CPU-minutes) |
|---|---|---|---|
| cal, 11 runs (tt, ss, ff and 8 samples at tt) | 118.5 | 1.077 x 0.46 | 58.2 |
| tone, 3 corners | 19.6 | 0.84 | 16.4 |
| tones, 3 corners | 19.4 | 0.23 | 4.4 |
| run at tt | 15.3 | 1.057 x 0.29 | 4.6 |
| model bench and its planted fault, 3 corners each | 27.8 | 1 | 27.8 |
| stab and its planted fault, 3 corners each | 6.8 | 1 | 6.8 |
| noise, bank (sampbank sign-off) | 2.3 | 1 | 2.3 |
| not sampled (flow, Icarus, Magic, netgen, post scripts) | 14.3 | 1 | 14.3 |
| total | 224 | | 135 |

The estimate leaves out the cost of extracting both OTAs, which will raise every whole-filter
bench, and the machine's own spread of about 10 % between two clean-clone runs. It should be
checked by a clean-clone CI run.

## Each run of be8ea2e

| bench | point | wall time (s) | CPU (s) |
|---|---|---|---|
| cal | tt_027C_1v80 | 615 | 594 |
| cal | tt_027C_1v80_sample_1 | 579 | 573 |
| cal | tt_027C_1v80_sample_2 | 700 | 694 |
| cal | tt_027C_1v80_sample_3 | 708 | 694 |
| cal | tt_027C_1v80_sample_4 | 658 | 645 |
| cal | tt_027C_1v80_sample_5 | 705 | 684 |
| cal | tt_027C_1v80_sample_6 | 666 | 651 |
| cal | tt_027C_1v80_sample_7 | 712 | 687 |
| cal | tt_027C_1v80_sample_8 | 693 | 681 |
| flow | tt_027C_1v80 | 169 | not sampled (OpenROAD and Yosys, see below) |
| logic | tt_027C_1v80 | 18 | not sampled (Icarus, ended within 20 s) |
| model | tt_027C_1v80 | 333 | 272 |
| noise | tt_027C_1v80 | 5 | 3 |
| reset | tt_027C_1v80 | 0 | not sampled (Icarus only) |
| run | tt_027C_1v80 | 933 | 916 |
| stab | tt_027C_1v80 | 102 | 82 |
| tone | tt_027C_1v80 | 406 | 392 |
| tones | tt_027C_1v80 | 427 | 413 |
| cal | ff_085C_1v90 | 590 | 574 |
| cal | ss_n40C_1v70 | 643 | 634 |
| model | ff_085C_1v90 | 362 | 312 |
| model | ss_n40C_1v70 | 352 | 306 |
| noise | ff_085C_1v90 | 5 | not sampled (ended within 20 s) |
| noise | ss_n40C_1v70 | 4 | 1 |
| stab | ff_085C_1v90 | 50 | 32 |
| stab | ss_n40C_1v70 | 134 | 120 |
| tone | ff_085C_1v90 | 386 | 370 |
| tone | ss_n40C_1v70 | 416 | 412 |
| tones | ff_085C_1v90 | 394 | 382 |
| tones | ss_n40C_1v70 | 382 | 371 |
| fault integ2_crossed_feedback, stab | ff_085C_1v90 | | 19 |
| fault integ2_crossed_feedback, stab | ss_n40C_1v70 | | 107 |
| fault integ2_crossed_feedback, stab | tt_027C_1v80 | | 47 |
| fault sampbank2_c2b_side_p_on_v1p, model | ff_085C_1v90 | | 232 |
| fault sampbank2_c2b_side_p_on_v1p, model | ss_n40C_1v70 | | 274 |
| fault sampbank2_c2b_side_p_on_v1p, model | tt_027C_1v80 | | 269 |
| all sampled in the wicfilt sign-off | | 12147 | 12443 |
