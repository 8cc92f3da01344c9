# wicfilt CI times

Written from the run folders of the last .ci/run on a clean clone (commit d7e75ef, 2026-12-25, 8
cores, alone on the machine, signoff running up to 8 benches at once, the first integrator's banks
extracted): the wall time of each run by tools/bench_times.py (`make times`), and the CPU seconds
of its ngspice processes from `ps`, sampled every 20 s from the start of the run (so up to 20 s
low, and a run shorter than 20 s may have no sample). The model bench's CPU is the sum of its
decks. `make test` took 2813 s of wall time (47 minutes) and 293 CPU-minutes in its children (the
shell's `times` at the end of .ci/run: 291.4 user and 1.5 system); the spec group of the wicfilt
sign-off took 2210 s of it and its three planted faults 555 s. The flow's OpenROAD and Yosys
processes were not attributed to their run by the sampler. A separate `signoff sim` of the flow
bench took 171 CPU-seconds.

This run added the model bench (about 4 CPU-minutes a corner), its planted fault (the model bench
again at three corners), the flow (about 3 CPU-minutes) and the logic bench (17 s) to the run of
commit c5aaf85, which took 3040 s and 355 CPU-minutes. The whole-filter benches ran about 20 %
faster here than in that run (cal 954 CPU-seconds at tt against 1220, with the same decks), so the
difference comes from the machine's speed, as between the runs before it.

The specification's aim of 30 minutes is still missed, by a factor of 1.6, and so is the aim of 3
CPU-hours in all (4.9 CPU-hours here), so that a 2-core machine would need about 150 minutes,
past CI's 120 (open as ci-time in the pending list). The eleven cal runs (38 us of whole-filter
transient each, with the logic in the loop) take 184 CPU-minutes together, and with run, tone and
tones the whole-filter transients are 251 of the 278 sampled CPU-minutes (the sampled total leaves
out the sampbank sign-off, whose three bank runs took 27 CPU-seconds each).

| bench | point | wall time (s) | CPU (s) |
|---|---|---|---|
| cal | tt_027C_1v80 | 970 | 954 |
| cal | tt_027C_1v80_sample_1 | 986 | 973 |
| cal | tt_027C_1v80_sample_2 | 1033 | 1021 |
| cal | tt_027C_1v80_sample_3 | 1048 | 1037 |
| cal | tt_027C_1v80_sample_4 | 1021 | 1008 |
| cal | tt_027C_1v80_sample_5 | 1056 | 1041 |
| cal | tt_027C_1v80_sample_6 | 1002 | 993 |
| cal | tt_027C_1v80_sample_7 | 1025 | 1016 |
| cal | tt_027C_1v80_sample_8 | 1011 | 993 |
| flow | tt_027C_1v80 | 142 | not sampled (OpenROAD and Yosys, see below) |
| logic | tt_027C_1v80 | 17 | not sampled (ended within 20 s) |
| model | tt_027C_1v80 | 284 | 226 |
| noise | tt_027C_1v80 | 4 | not sampled (ended within 20 s) |
| reset | tt_027C_1v80 | 0 | not sampled (Icarus only) |
| run | tt_027C_1v80 | 1219 | 1194 |
| stab | tt_027C_1v80 | 56 | 37 |
| tone | tt_027C_1v80 | 501 | 490 |
| tones | tt_027C_1v80 | 464 | 455 |
| cal | ff_085C_1v90 | 961 | 952 |
| cal | ss_n40C_1v70 | 1089 | 1071 |
| model | ff_085C_1v90 | 282 | 222 |
| model | ss_n40C_1v70 | 298 | 241 |
| noise | ff_085C_1v90 | 3 | not sampled (ended within 20 s) |
| noise | ss_n40C_1v70 | 7 | 5 |
| stab | ff_085C_1v90 | 38 | 27 |
| stab | ss_n40C_1v70 | 54 | 41 |
| tone | ff_085C_1v90 | 457 | 451 |
| tone | ss_n40C_1v70 | 531 | 510 |
| tones | ff_085C_1v90 | 425 | 420 |
| tones | ss_n40C_1v70 | 510 | 493 |
| fault integ2_crossed_feedback, stab | ff_085C_1v90 | | 26 |
| fault integ2_crossed_feedback, stab | ss_n40C_1v70 | | 36 |
| fault integ2_crossed_feedback, stab | tt_027C_1v80 | | 36 |
| fault sampbank2_c2b_side_p_on_v1p, model | ff_085C_1v90 | | 218 |
| fault sampbank2_c2b_side_p_on_v1p, model | ss_n40C_1v70 | | 252 |
| fault sampbank2_c2b_side_p_on_v1p, model | tt_027C_1v80 | | 215 |
| all sampled | | 16494 | 16654 |
