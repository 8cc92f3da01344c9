# wicfilt CI times

Written from the run folders of the last .ci/run on a clean clone (commit a3af79e, 2026-12-24, 8
cores, alone on the machine, signoff running up to 8 benches at once, the first integrator's banks
extracted): the wall time of each run by tools/bench_times.py (`make times`), and the CPU seconds
of its ngspice process from `ps`, sampled every 20 s from the start of the run (so up to 20 s
low, and a run shorter than 20 s may have no sample). `make test` took 3098 s of wall time (52
minutes) and 350.7 CPU-minutes of user time in its children (the shell's `times` at the end of
.ci/run); the spec group of the sign-off took 2975 s of it.

Before this run the long whole-filter decks (cal, run, tone and tones) moved from the
configuration's reltol = 1e-4 to 1e-3, after a same-corner comparison of every figure they print
over the 8 mismatch samples and the three corners: no trim code changed, and no figure moved by
more than a tenth of its margin ("wicfilt simulator tolerance"). The two clean-clone runs before the
change took 82 minutes (alone on the machine) and 94 minutes (645.5 CPU-minutes, its last 30
minutes shared with other runs).

The specification's aim of 30 minutes is still missed, by a factor of 1.7 (open as ci-time in the
pending list). Why: the eleven cal runs (38 us of whole-filter transient each, with the logic in
the loop, at tt with 8 mismatch samples and at the three corners) take 1083 to 1472 CPU-seconds
each, 239 CPU-minutes together, and the run bench (45 us) 25 more; with tone and tones, 339 of
the 342 sampled CPU-minutes are whole-filter transients. Eight cores cannot finish 342
CPU-minutes in under 43 minutes, and the longest single runs (cal at ss, run) take 25 minutes
each. 30 minutes would need the whole-filter transients at about 240 CPU-minutes, nearly a third
off: a shorter cal (fewer settle cycles, or a search with fewer clock periods per bit) changes the
design, and a looser tolerance needs its own comparison, which was not run. The aim of 3
CPU-hours in all, so that a 2-core machine finishes within CI's 120 minutes, is missed too (5.8
CPU-hours).

| bench | point | wall time (s) | CPU (s) |
|---|---|---|---|
| cal | tt_027C_1v80 | 1130 | 1104 |
| cal | tt_027C_1v80_sample_1 | 1118 | 1083 |
| cal | tt_027C_1v80_sample_2 | 1175 | 1144 |
| cal | tt_027C_1v80_sample_3 | 1315 | 1269 |
| cal | tt_027C_1v80_sample_4 | 1509 | 1457 |
| cal | tt_027C_1v80_sample_5 | 1503 | 1464 |
| cal | tt_027C_1v80_sample_6 | 1501 | 1457 |
| cal | tt_027C_1v80_sample_7 | 1438 | 1382 |
| cal | tt_027C_1v80_sample_8 | 1462 | 1429 |
| noise | tt_027C_1v80 | 4 | 2 |
| reset | tt_027C_1v80 | 0 | not sampled (Icarus, no ngspice process) |
| run | tt_027C_1v80 | 1512 | 1470 |
| stab | tt_027C_1v80 | 72 | 63 |
| tone | tt_027C_1v80 | 580 | 554 |
| tones | tt_027C_1v80 | 854 | 810 |
| cal | ff_085C_1v90 | 1109 | 1086 |
| cal | ss_n40C_1v70 | 1513 | 1472 |
| noise | ff_085C_1v90 | 5 | not sampled (ended within 20 s) |
| noise | ss_n40C_1v70 | 9 | 1 |
| stab | ff_085C_1v90 | 71 | 51 |
| stab | ss_n40C_1v70 | 79 | 58 |
| tone | ff_085C_1v90 | 591 | 571 |
| tone | ss_n40C_1v70 | 793 | 768 |
| tones | ff_085C_1v90 | 780 | 748 |
| tones | ss_n40C_1v70 | 1087 | 1051 |
| all | | 21210 | 20494 |
