# CI on two cores

Written by benches/benchci.tcl (`make bench-ci`) on 2026-12-20 from commit 5b03b56, cloned into build/bench-ci, with every stage of `make test` run under `taskset -c 6,7` on a machine with 8 cores, a worker pool of 2 for the characteriser and `signoff run -j 2`. The apt-get step of .ci/run is not timed.

| stage | wall s | CPU s | transients |
|---|---|---|---|
| synthesis | 2.4 | 4.0 | not counted |
| characterisation | 21.8 | 34.5 | 50 |
| unit tests | 109.0 | 109.6 | not counted |
| signoff | 271.2 | 461.6 | 334 in our benches |
| total | 404.4 | 609.8 | |

The run took 6.7 minutes against the limit of 60, so 53.3 minutes are left.
signoff ended with: SIGNOFF OPEN ubatl (not signed off): 9 passed; open: routed, liberty, arcs, spec; not applicable: lock, goals

In the signoff stage the truth-table bench ran 334 transients of 1240 clock cycles in all, in 241.2 core-seconds with model loading, or 0.39 core-seconds a two-cycle trial. At that rate the 7700 two-cycle trials of the architecture's Budgets come to 50 core-minutes against the 60 it allows.

Time of each signoff check within its stage. signoff runs its checks side by side, so these add up to more than the stage's wall time.

| check | s |
|---|---|
| lock | 0.0 |
| drc | 67.9 |
| abutment | 83.1 |
| lvs | 5.8 |
| pex | 5.8 |
| lef | 3.2 |
| original | 3.1 |
| routed | 0.0 |
| logic | 188.6 |
| liberty | 0.8 |
| arcs | 53.8 |
| spec | 162.4 |
| rebuilt | 0.1 |
| goals | 0.0 |
| faults | 81.3 |

One transient on one CPU, median of three runs. The deck without the transient loads the same models and finds the operating point.

| deck | with the transient, core-s | without, core-s | the transient, core-s |
|---|---|---|---|
| INV_X1 extracted, middle grid point, both edges | 0.70 | 0.34 | 0.36 |
| TLMAJ3 extracted, three cycles, 000 then 011 twice | 0.82 | 0.47 | 0.35 |
