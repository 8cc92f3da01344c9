# wicfilt CI times

Written from the run folders of the last .ci/run on a clean clone (2026-12-24, 8 cores, signoff
running up to 8 benches at once, the first integrator's banks extracted): the wall time of each
run by tools/bench_times.py (`make times`), and the CPU seconds of its ngspice process from `ps`,
sampled every 20 s (so up to 20 s low). The sampler started about 20 minutes into the run, so the
runs that had ended by then have no CPU figure; with at most 8 one-thread runs on 8 cores, a run's
CPU time is close to its wall time. `make test` took 5658 s of wall time (94 minutes) and 645.5
CPU-minutes of user time in its children (the shell's `times` at the end of .ci/run). Its last 30
minutes shared the machine with record runs started at low priority (nice 10); the run before it
on a clean clone, alone on the machine, took 82 minutes, with the spec group 80 of them.

The specification's aim of 30 minutes is missed by a factor of three (open as ci-time in the
pending list). Why: eleven cal runs (38 us of whole-filter transient each, with the logic in the
loop) of 38 to 54 minutes and the run bench (54 minutes) alone need about 500 CPU-minutes, an
hour of the 8 cores. The speed-ups measured on tone (reltol 1e-3 halves its time) were not
taken: each needs a same-corner comparison of every figure it touches, the offset over the 8
mismatch samples above all, and that comparison was not run.

| bench | point | wall time (s) | CPU (s) |
|---|---|---|---|
| cal | tt_027C_1v80 | 2406 | 2340 |
| cal | tt_027C_1v80_sample_1 | 2431 | 2357 |
| cal | tt_027C_1v80_sample_2 | 2504 | 2432 |
| cal | tt_027C_1v80_sample_3 | 2622 | 2543 |
| cal | tt_027C_1v80_sample_4 | 2520 | 2445 |
| cal | tt_027C_1v80_sample_5 | 2642 | 2571 |
| cal | tt_027C_1v80_sample_6 | 2481 | 2427 |
| cal | tt_027C_1v80_sample_7 | 2421 | 2369 |
| cal | tt_027C_1v80_sample_8 | 2305 | 2254 |
| noise | tt_027C_1v80 | 5 | not sampled |
| reset | tt_027C_1v80 | 0 | not sampled |
| run | tt_027C_1v80 | 3214 | 3113 |
| stab | tt_027C_1v80 | 72 | 68 |
| tone | tt_027C_1v80 | 1302 | not sampled |
| tones | tt_027C_1v80 | 1252 | 1212 |
| cal | ff_085C_1v90 | 2260 | 2212 |
| cal | ss_n40C_1v70 | 3266 | 3180 |
| noise | ff_085C_1v90 | 4 | not sampled |
| noise | ss_n40C_1v70 | 9 | 5 |
| stab | ff_085C_1v90 | 50 | 38 |
| stab | ss_n40C_1v70 | 57 | 50 |
| tone | ff_085C_1v90 | 1228 | not sampled |
| tone | ss_n40C_1v70 | 1630 | 1573 |
| tones | ff_085C_1v90 | 1102 | 1088 |
| tones | ss_n40C_1v70 | 1563 | 1530 |
| all | | 39346 | |
