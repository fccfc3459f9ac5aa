# CI on two cores

Written by benches/benchci.tcl (`make bench-ci`) on 2026-12-20 from commit a7c7d29, cloned into build/bench-ci, with every stage of `make test` run under `taskset -c 0,1` on a machine with 8 cores, a worker pool of 2 for the characteriser and `signoff run -j 2`. The apt-get step of .ci/run is not timed.

| stage | wall s | CPU s | transients |
|---|---|---|---|
| synthesis | 2.7 | 4.4 | not counted |
| characterisation | 24.4 | 38.1 | 50 |
| unit tests | 96.7 | 97.1 | not counted |
| signoff | 321.9 | 514.1 | 494 in our benches |
| total | 445.5 | 653.7 | |

The run took 7.4 minutes against the limit of 60, so 52.6 minutes are left.
signoff ended with: SIGNOFF OPEN ubatl (not signed off): 9 passed; open: routed, liberty, arcs, spec; not applicable: lock, goals

Time of each signoff check within its stage. signoff runs its checks side by side, so these add up to more than the stage's wall time.

| check | s |
|---|---|
| lock | 0.0 |
| drc | 33.7 |
| abutment | 60.2 |
| lvs | 5.5 |
| pex | 5.5 |
| lef | 3.5 |
| original | 3.3 |
| routed | 0.0 |
| logic | 184.0 |
| liberty | 0.8 |
| arcs | 116.3 |
| spec | 223.0 |
| rebuilt | 0.2 |
| goals | 0.0 |
| faults | 97.2 |

One transient on one CPU, median of three runs. The deck without the transient loads the same models and finds the operating point.

| deck | with the transient, core-s | without, core-s | the transient, core-s |
|---|---|---|---|
| INV_X1 extracted, middle grid point, both edges | 1.09 | 0.37 | 0.72 |
| TLMAJ3 extracted, two cycles, 000 then 011 | 0.86 | 0.50 | 0.36 |
