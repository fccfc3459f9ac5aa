# CI on two cores

Written by benches/benchci.tcl (`make bench-ci`) on 2026-12-20 from commit 78e7f0e, cloned into build/bench-ci, with every stage of `make test` run under `taskset -c 6,7` on a machine with 8 cores, a worker pool of 2 for the characteriser and `signoff run -j 2`. The apt-get step of .ci/run is not timed.

| stage | wall, min | CPU, core-min | transients |
|---|---|---|---|
| synthesis | 0.0 | 0.1 | not counted |
| characterisation | 9.2 | 15.8 | 850 |
| generality set | 0.0 | 0.1 | not counted |
| unit tests | 2.0 | 2.1 | not counted |
| signoff | 8.8 | 16.1 | 494 in our benches |
| generality signoff | 4.1 | 6.6 | 340 in our benches |
| total | 24.2 | 40.7 | |

The run took 24.2 minutes against the limit of 60, so 35.8 minutes are left.

The library's signoff run ended with: SIGNOFF OPEN ubatl (not signed off): 11 passed; open: routed, spec; not applicable: lock, goals

The generality set's run ended with: SIGNOFF PARTIAL generality (not signed off): 7 passed; not run: lock, routed, logic, liberty, arcs, rebuilt, goals, faults

In the generality signoff stage the truth-table bench ran 340 transients of 1325 clock cycles in 297.3 core-seconds, or 0.45 core-seconds a two-cycle trial.

In the signoff stage the truth-table bench ran 334 transients of 1240 clock cycles in all, in 218.4 core-seconds with model loading, or 0.35 core-seconds a two-cycle trial. At that rate the 7700 two-cycle trials of the architecture's Budgets come to 45 core-minutes against the 60 it allows.

The joint setup and hold bench ran 160 transients in 149.0 core-seconds in the signoff stage.

Time of each signoff check within its stage. signoff runs its checks side by side, so these add up to more than the stage's wall time.

| check | s |
|---|---|
| lock | 0.0 |
| drc | 39.0 |
| abutment | 148.9 |
| lvs | 5.5 |
| pex | 5.5 |
| lef | 3.7 |
| original | 3.6 |
| routed | 0.0 |
| logic | 269.7 |
| liberty | 1.1 |
| arcs | 458.3 |
| spec | 323.6 |
| rebuilt | 0.2 |
| goals | 0.0 |
| faults | 70.6 |

One transient on one CPU, median of three runs. The deck without the transient loads the same models and finds the operating point.

| deck | with the transient, core-s | without, core-s | the transient, core-s |
|---|---|---|---|
| INV_X1 extracted, middle grid point, both edges | 0.49 | 0.20 | 0.29 |
| TLMAJ3 extracted, three cycles, 000 then 011 twice | 0.57 | 0.49 | 0.08 |
