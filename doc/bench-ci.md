# CI on two cores

Written by .ci/benchci.tcl (`make bench-ci`) on 2026-12-20 from commit 51556b5, cloned into build/bench-ci, with every stage of `make test` run under `taskset -c 0,1` on a machine with 8 cores, a worker pool of 2 for the characteriser and `signoff run -j 2`. The characterisation stage runs the characteriser as `make lib` does, from .ci/benchci.tcl, which keeps each deck's core-seconds. The apt-get step of .ci/run is not timed.

| stage | wall, min | CPU, core-min | transients |
|---|---|---|---|
| synthesis | 0.0 | 0.1 | not counted |
| characterisation | 10.6 | 16.8 | 1126 |
| generality set | 0.0 | 0.0 | not counted |
| unit tests | 3.7 | 3.7 | not counted |
| signoff | 6.5 | 12.2 | 526 in our benches |
| generality signoff | 3.2 | 5.4 | 340 in our benches |
| total | 24.1 | 38.2 | |

The run took 24.1 minutes against the limit of 60, so 35.9 minutes are left.

The library's signoff run ended with: SIGNOFF OPEN ubatl (not signed off): 10 passed; open: routed, arcs, spec; not applicable: lock, goals

The generality set's run ended with: SIGNOFF PARTIAL generality (not signed off): 7 passed; not run: lock, routed, logic, liberty, arcs, rebuilt, goals, faults

In the generality signoff stage the truth-table bench ran 340 transients of 1325 clock cycles in 246.2 core-seconds, or 0.37 core-seconds a two-cycle trial.

In the signoff stage the truth-table bench ran 334 transients of 1240 clock cycles in all, in 159.9 core-seconds with model loading, or 0.26 core-seconds a two-cycle trial. At that rate the 7700 two-cycle trials of the architecture's Budgets come to 33 core-minutes against the 60 it allows.

The joint setup and hold bench ran 192 transients in 138.4 core-seconds in the signoff stage.

Time of each signoff check within its stage. signoff runs its checks side by side, so these add up to more than the stage's wall time.

| check | s |
|---|---|
| lock | 0.0 |
| drc | 35.3 |
| abutment | 46.5 |
| lvs | 3.3 |
| pex | 3.3 |
| lef | 2.3 |
| original | 2.2 |
| routed | 0.0 |
| logic | 199.8 |
| liberty | 1.0 |
| arcs | 341.9 |
| spec | 296.6 |
| rebuilt | 0.2 |
| goals | 0.0 |
| faults | 49.8 |

One transient on one CPU, median of three runs. The deck without the transient loads the same models and finds the operating point.

| deck | with the transient, core-s | without, core-s | the transient, core-s |
|---|---|---|---|
| INV_X1 extracted, middle grid point, both edges | 0.65 | 0.26 | 0.39 |
| TLMAJ3 extracted, three cycles, 000 then 011 twice | 0.57 | 0.25 | 0.32 |

## Reduced-supply corners

TLMAJ3 alone was characterised and its truth-table bench run at each signoff corner and at two provisional reduced-supply corners of .ci/benchci-corners.toml (tt 0.80 V 25 C and ss 0.72 V -40 C, VNW at VDD), each run timed on the same two CPUs. A scratch corner runs on the clocks of the signoff corner of its process stretched by the ratio of the slowest CLK to Q, with the searches' brackets and CLK low grid stretched alike and every step count kept, so each corner runs the same transients. The ratio is each corner's ngspice core-seconds over typ_1p20V_25C's.

| corner | stretch | characterisation wall, min | CPU, core-min | transients | ngspice, core-s | ratio | truth table wall, min | CPU, core-min | transients | ngspice, core-s | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1 | 3.2 | 4.7 | 347 | 280.5 | 1.00 | 0.3 | 0.3 | 47 | 20.0 | 1.00 |
| slow_1p08V_125C | 1 | 3.0 | 4.2 | 317 | 247.4 | 0.88 | 0.5 | 0.5 | 47 | 28.1 | 1.41 |
| typ_0p80V_25C | 3.5 | 4.4 | 6.4 | 317 | 381.3 | 1.36 | 0.5 | 0.5 | 47 | 30.7 | 1.53 |
| slow_0p72V_m40C | 6.5 | 6.8 | 9.8 | 226 | 587.9 | 2.10 | 1.2 | 1.2 | 47 | 72.7 | 3.64 |

| corner | shortest CLK high, ps | stated CLK low, ps | margin_T, mV | margin_Tm1, mV | margin_ratio |
|---|---|---|---|---|---|
| typ_1p20V_25C | 280 | 160 | 163.86 | 405.65 | 1.1484 |
| slow_1p08V_125C | 445 | 230 | 120.19 | 275.51 | 1.1467 |
| typ_0p80V_25C | 847 | 385 | 69.23 | 148.97 | 1.3728 |
| slow_0p72V_m40C | 2917 | 975 | 32.01 | 73.28 | 1.3347 |

## The first release

The first release holds five threshold gates and eleven other cells at four corners. Each line below is projected from this run's own per-item costs and converted to two-core minutes at the wall time per core-second that its stage took here, so the stage's own use of the two cores is kept. A reduced-supply corner costs its base figure at typ_1p20V_25C times the ratio measured above. A new threshold gate's truth-table cycles are counted from its weights (one schematic search per weight class, every extracted pattern at T and T - 1, the table after both histories).

| item | measured, min | release, min | basis |
|---|---|---|---|
| synthesis | 0.0 | 0.1 | per cell, 16 against 5 |
| characterisation, threshold gates | 10.3 | 67.9 | by deck class: constraint searches per input, pattern sweep, leakage and CLK low per pattern, the rest per gate |
| characterisation, other cells | 0.2 | 1.9 | per cell of its kind, BUF_X2 priced as an inverter, and none for tap, fill and decap |
| generality set | 0.0 | 0.0 | as measured, the same at the release |
| unit tests | 3.7 | 3.7 | as measured, the same at the release |
| signoff: drc, abutment, lvs, pex, lef, original, rebuilt | 0.6 | 2.0 | per cell, 16 against 5 |
| signoff: logic | 1.3 | 7.6 | per item of a cell and corner by kind, the reduced supply at the characterisation's ratio |
| signoff: arcs | 2.3 | 16.8 | per item of a cell and corner by kind, the reduced supply at the characterisation's ratio |
| signoff: spec, truth-table bench | 0.9 | 7.6 | per simulated cycle with each gate's trials counted, the reduced supply at TLMAJ3's ratio |
| signoff: spec, joint bench | 1.1 | 5.6 | per gate and corner (none for TLDFF), the reduced supply at the characterisation's ratio |
| signoff: spec, supply check | 0.0 | 7.3 | two truth-table runs per gate at the slow reduced-supply corner's cost |
| signoff: faults | 0.3 | 1.0 | repeated at every corner, each at the truth-table bench's ratio |
| signoff: liberty, lock, routed, goals | 0.0 | 0.0 | liberty per corner, the rest as measured |
| generality signoff | 3.2 | 3.2 | as measured, the set at slow_1p08V_125C only |
| block through OpenROAD |  | 8.0 | the architecture's budget, not a measurement |
| total | 24.1 | 132.9 | |

The release projects to 132.9 minutes on two cores, 77.9 over the 55 that CI may use before more cells or corners are added. These cuts in our own run counts keep every row, corner, table point and extracted pattern. The constraint, CLK high and CLK low searches and the joint bench already start from the committed Liberty, in 4 steps on a bracket that is widened where an end misbehaves, so the measured figures hold that cut.

| cut | saving, min |
|---|---|
| one model load for each input's four searches, each arc set's delay grids, the joint bench's four searches, and the truth table with the extracted margin search | 1.0 |
| CLK high of each truth-table trial at the gate's shortest CLK high, on a 50 ps grid, never below the sense sample | 4.5 |
| both | 5.4 |

With both the release still projects to 127.4 minutes, 72.4 over 55, so no cut in our own run counts brings it under.
