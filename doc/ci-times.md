# wicfilt CI times

Written from the run folders of the last .ci/run on a clean clone (commit c5aaf85, 2026-12-25, 8
cores, alone on the machine, signoff running up to 8 benches at once, the first integrator's banks
extracted): the wall time of each run by tools/bench_times.py (`make times`), and the CPU seconds
of its ngspice process from `ps`, sampled every 20 s from the start of the run (so up to 20 s
low, and a run shorter than 20 s may have no sample). `make test` took 3040 s of wall time (51
minutes) and 355 CPU-minutes of user time in its children (the shell's `times` at the end of
.ci/run); the spec group of the sign-off took 2888 s of it. The two clean-clone runs before it, on
commits a3af79e and 9645c26 with the same settings and the clkgen of before its re-centring, took
3098 s and 3470 s (351 and 400 CPU-minutes); they differ by the machine's speed, not the work.

Before those runs the long whole-filter decks (cal, run, tone and tones) moved from the
configuration's reltol = 1e-4 to 1e-3, after a same-corner comparison of every figure they print
over the 8 mismatch samples and the three corners: no trim code changed, and no figure moved by
more than a tenth of its margin ("wicfilt simulator tolerance"). The two clean-clone runs before the
change took 82 minutes (alone on the machine) and 94 minutes (645.5 CPU-minutes, its last 30
minutes shared with other runs).

The specification's aim of 30 minutes is still missed, by a factor of 1.7 (open as ci-time in the
pending list). Why: the eleven cal runs (38 us of whole-filter transient each, with the logic in
the loop, at tt with 8 mismatch samples and at the three corners) take 1201 to 1558 CPU-seconds
each in this run, 249 CPU-minutes together; with run, tone and tones, 342 of the 345 sampled
CPU-minutes are whole-filter transients. Eight cores cannot finish them in under 43 minutes, and
the longest single runs take 21 to 27 minutes each. 30 minutes would need the whole-filter
transients at about 240 CPU-minutes, a third off: a shorter cal (fewer settle cycles, or a search
with fewer clock periods per bit) changes the design, and a looser tolerance needs its own
comparison, which was not run. The aim of 3 CPU-hours in all, so that a 2-core machine finishes
within CI's 120 minutes, is missed too (5.9 CPU-hours).

| bench | point | wall time (s) | CPU (s) |
|---|---|---|---|
| cal | tt_027C_1v80 | 1273 | 1220 |
| cal | tt_027C_1v80_sample_1 | 1242 | 1201 |
| cal | tt_027C_1v80_sample_2 | 1417 | 1360 |
| cal | tt_027C_1v80_sample_3 | 1373 | 1324 |
| cal | tt_027C_1v80_sample_4 | 1431 | 1386 |
| cal | tt_027C_1v80_sample_5 | 1459 | 1424 |
| cal | tt_027C_1v80_sample_6 | 1552 | 1511 |
| cal | tt_027C_1v80_sample_7 | 1514 | 1468 |
| cal | tt_027C_1v80_sample_8 | 1597 | 1558 |
| noise | tt_027C_1v80 | 7 | not sampled (ended within 20 s) |
| reset | tt_027C_1v80 | 0 | not sampled (Icarus, no ngspice process) |
| run | tt_027C_1v80 | 1573 | 1517 |
| stab | tt_027C_1v80 | 86 | 65 |
| tone | tt_027C_1v80 | 645 | 616 |
| tones | tt_027C_1v80 | 839 | 799 |
| cal | ff_085C_1v90 | 1289 | 1242 |
| cal | ss_n40C_1v70 | 1272 | 1228 |
| noise | ff_085C_1v90 | 5 | not sampled (ended within 20 s) |
| noise | ss_n40C_1v70 | 9 | 6 |
| stab | ff_085C_1v90 | 57 | 50 |
| stab | ss_n40C_1v70 | 90 | 79 |
| tone | ff_085C_1v90 | 636 | 617 |
| tone | ss_n40C_1v70 | 677 | 654 |
| tones | ff_085C_1v90 | 673 | 650 |
| tones | ss_n40C_1v70 | 769 | 746 |
| all | | 21485 | 20721 |
