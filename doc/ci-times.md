# wicfilt CI times

Written from the run folders of the last .ci/run on a clean clone (commit 9645c26, 2026-12-24, 8
cores, alone on the machine, signoff running up to 8 benches at once, the first integrator's banks
extracted): the wall time of each run by tools/bench_times.py (`make times`), and the CPU seconds
of its ngspice process from `ps`, sampled every 20 s from the start of the run (so up to 20 s
low, and a run shorter than 20 s may have no sample). `make test` took 3470 s of wall time (58
minutes) and 400 CPU-minutes of user time in its children (the shell's `times` at the end of
.ci/run); the spec group of the sign-off took 3330 s of it. The clean-clone run before it, on
commit a3af79e with the same settings (reltol 1e-3 then stood in each long deck), took 3098 s and
351 CPU-minutes with the same figures; the two runs differ by the machine's speed, not the work.

Before this run the long whole-filter decks (cal, run, tone and tones) moved from the
configuration's reltol = 1e-4 to 1e-3, after a same-corner comparison of every figure they print
over the 8 mismatch samples and the three corners: no trim code changed, and no figure moved by
more than a tenth of its margin ("wicfilt simulator tolerance"). The two clean-clone runs before the
change took 82 minutes (alone on the machine) and 94 minutes (645.5 CPU-minutes, its last 30
minutes shared with other runs).

The specification's aim of 30 minutes is still missed, by a factor of 1.7 to 1.9 (open as ci-time in the
pending list). Why: the eleven cal runs (38 us of whole-filter transient each, with the logic in
the loop, at tt with 8 mismatch samples and at the three corners) take 1347 to 1938 CPU-seconds
each in this run, 278 CPU-minutes together; with run, tone and tones, 388 of the 391 sampled
CPU-minutes are whole-filter transients (339 of 342 in the run before). Eight cores cannot finish
them in under 42 to 49 minutes, and the longest single runs take 25 to 33 minutes each. 30 minutes would need the whole-filter transients at about 240 CPU-minutes, a third or more
off: a shorter cal (fewer settle cycles, or a search with fewer clock periods per bit) changes the
design, and a looser tolerance needs its own comparison, which was not run. The aim of 3
CPU-hours in all, so that a 2-core machine finishes within CI's 120 minutes, is missed too (5.8 and 6.7
CPU-hours).

| bench | point | wall time (s) | CPU (s) |
|---|---|---|---|
| cal | tt_027C_1v80 | 1634 | 1592 |
| cal | tt_027C_1v80_sample_1 | 1690 | 1628 |
| cal | tt_027C_1v80_sample_2 | 1681 | 1632 |
| cal | tt_027C_1v80_sample_3 | 1528 | 1473 |
| cal | tt_027C_1v80_sample_4 | 1476 | 1433 |
| cal | tt_027C_1v80_sample_5 | 1392 | 1347 |
| cal | tt_027C_1v80_sample_6 | 1436 | 1395 |
| cal | tt_027C_1v80_sample_7 | 1448 | 1418 |
| cal | tt_027C_1v80_sample_8 | 1379 | 1349 |
| noise | tt_027C_1v80 | 4 | not sampled (ended within 20 s) |
| reset | tt_027C_1v80 | 0 | not sampled (Icarus, no ngspice process) |
| run | tt_027C_1v80 | 1949 | 1873 |
| stab | tt_027C_1v80 | 73 | 53 |
| tone | tt_027C_1v80 | 782 | 751 |
| tones | tt_027C_1v80 | 716 | 679 |
| cal | ff_085C_1v90 | 1518 | 1469 |
| cal | ss_n40C_1v70 | 1995 | 1938 |
| noise | ff_085C_1v90 | 4 | 3 |
| noise | ss_n40C_1v70 | 13 | not sampled (ended within 20 s) |
| stab | ff_085C_1v90 | 56 | 52 |
| stab | ss_n40C_1v70 | 68 | 59 |
| tone | ff_085C_1v90 | 760 | 734 |
| tone | ss_n40C_1v70 | 1024 | 984 |
| tones | ff_085C_1v90 | 690 | 667 |
| tones | ss_n40C_1v70 | 963 | 934 |
| all | | 24279 | 23463 |
