# CI on two cores

Written by benches/benchci.tcl (`make bench-ci`) on 2026-12-20 from commit 38bfee3, cloned into build/bench-ci, with every stage of `make test` run under `taskset -c 6,7` on a machine with 8 cores, a worker pool of 2 for the characteriser and `signoff run -j 2`. The apt-get step of .ci/run is not timed.

| stage | wall s | CPU s | transients |
|---|---|---|---|
| synthesis | 2.4 | 4.1 | not counted |
| characterisation | 23.6 | 36.1 | 50 |
| generality set | 2.8 | 4.6 | not counted |
| unit tests | 113.9 | 113.4 | not counted |
| signoff | 284.8 | 469.9 | 334 in our benches |
| generality signoff | 260.0 | 426.1 | 340 in our benches |
| total | 687.5 | 1054.3 | |

The run took 11.5 minutes against the limit of 60, so 48.5 minutes are left.

The library's signoff run ended with: SIGNOFF OPEN ubatl (not signed off): 9 passed; open: routed, liberty, arcs, spec; not applicable: lock, goals

The generality set's run ended with: SIGNOFF PARTIAL generality (not signed off): 7 passed; not run: lock, routed, logic, liberty, arcs, rebuilt, goals, faults

In the generality signoff stage the truth-table bench ran 340 transients of 1325 clock cycles in 317.4 core-seconds, or 0.48 core-seconds a two-cycle trial.

In the signoff stage the truth-table bench ran 334 transients of 1240 clock cycles in all, in 248.4 core-seconds with model loading, or 0.40 core-seconds a two-cycle trial. At that rate the 7700 two-cycle trials of the architecture's Budgets come to 51 core-minutes against the 60 it allows.

Time of each signoff check within its stage. signoff runs its checks side by side, so these add up to more than the stage's wall time.

| check | s |
|---|---|
| lock | 0.0 |
| drc | 97.4 |
| abutment | 84.5 |
| lvs | 5.3 |
| pex | 5.3 |
| lef | 3.4 |
| original | 3.3 |
| routed | 0.0 |
| logic | 196.4 |
| liberty | 1.0 |
| arcs | 169.7 |
| spec | 169.3 |
| rebuilt | 0.1 |
| goals | 0.0 |
| faults | 87.1 |

One transient on one CPU, median of three runs. The deck without the transient loads the same models and finds the operating point.

| deck | with the transient, core-s | without, core-s | the transient, core-s |
|---|---|---|---|
| INV_X1 extracted, middle grid point, both edges | 0.74 | 0.32 | 0.42 |
| TLMAJ3 extracted, three cycles, 000 then 011 twice | 0.90 | 0.43 | 0.47 |
