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
10 to 12 CPU-minutes each leave little room to pack them. Where the time goes (sampled CPU):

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

The run before the second and third attempts (the clean-clone CI run of d7e75ef, 8 cores) took
2813 s and 293 CPU-minutes, with cal at tt 954 CPU-seconds against 594 here and run 1194 against
916. What remains is mostly cal: its 31 us of whole-filter transient with the logic in the loop
is what the specification's power-up rows and eight mismatch samples need, and it is not cut
further here.

## Each run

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
