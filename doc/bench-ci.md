# CI on two cores

Written by .ci/benchci.tcl (`make bench-ci`) on 2026-12-20 from commit 58c39d4, cloned into build/bench-ci, with every stage of `make test` run under `taskset -c 0,1` on a machine with 8 cores, a worker pool of 2 for the characteriser and `signoff run -j 2`. The characterisation stage runs the characteriser as `make lib` does, from .ci/benchci.tcl, which keeps each deck's core-seconds. The apt-get step of .ci/run is not timed.

| stage | wall, min | CPU, core-min | transients |
|---|---|---|---|
| synthesis | 0.0 | 0.0 | not counted |
| characterisation | 8.2 | 13.0 | 1126 |
| generality set | 0.0 | 0.1 | not counted |
| unit tests | 2.9 | 2.9 | not counted |
| pin access | 0.5 | 0.9 | not counted |
| signoff | 6.4 | 12.3 | 672 in our benches |
| generality signoff | 3.5 | 5.8 | 496 in our benches |
| total | 21.6 | 35.0 | |

The run took 21.6 minutes against the limit of 60, so 38.4 minutes are left.

The library's signoff run ended with: SIGNOFF OPEN ubatl (not signed off): 10 passed; open: routed, arcs, spec; not applicable: lock, goals

The generality set's run ended with: SIGNOFF PARTIAL generality (not signed off): 7 passed; not run: lock, routed, logic, liberty, arcs, rebuilt, goals, faults

In the generality signoff stage the truth-table bench ran 496 transients of 1880 clock cycles in 265.9 core-seconds, or 0.28 core-seconds a two-cycle trial.

In the signoff stage the truth-table bench ran 480 transients of 1800 clock cycles in all, in 212.6 core-seconds with model loading, or 0.24 core-seconds a two-cycle trial. At that rate the 7700 two-cycle trials of the architecture's Budgets come to 30 core-minutes against the 60 it allows.

The joint setup and hold bench ran 192 transients in 112.7 core-seconds in the signoff stage.

Time of each signoff check within its stage. signoff runs its checks side by side, so these add up to more than the stage's wall time.

| check | s |
|---|---|
| lock | 0.0 |
| drc | 36.2 |
| abutment | 79.8 |
| lvs | 2.7 |
| pex | 2.7 |
| lef | 2.0 |
| original | 2.0 |
| routed | 0.0 |
| logic | 168.5 |
| liberty | 1.0 |
| arcs | 293.7 |
| spec | 194.2 |
| rebuilt | 0.2 |
| goals | 0.0 |
| faults | 88.9 |

One transient on one CPU, median of three runs. The deck without the transient loads the same models and finds the operating point.

| deck | with the transient, core-s | without, core-s | the transient, core-s |
|---|---|---|---|
| INV_X1 extracted, middle grid point, both edges | 0.59 | 0.28 | 0.31 |
| TLMAJ3 extracted, three cycles, 000 then 011 twice | 0.73 | 0.40 | 0.33 |

## Reduced-supply corners

TLMAJ3 alone was characterised and its truth-table bench run at each signoff corner and at two provisional reduced-supply corners of .ci/benchci-corners.toml (tt 0.80 V 25 C and ss 0.72 V -40 C, VNW at VDD), each run timed on the same two CPUs. A scratch corner runs on the clocks of the signoff corner of its process stretched by the ratio of the slowest CLK to Q, with the searches' brackets and CLK low grid stretched alike and every step count kept, so each corner runs the same transients. The ratio is each corner's ngspice core-seconds over typ_1p20V_25C's.

| corner | stretch | characterisation wall, min | CPU, core-min | transients | ngspice, core-s | ratio | truth table wall, min | CPU, core-min | transients | ngspice, core-s | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1 | 2.9 | 4.5 | 347 | 264.8 | 1.00 | 0.2 | 0.2 | 47 | 13.6 | 1.00 |
| slow_1p08V_125C | 1 | 2.4 | 3.5 | 317 | 205.7 | 0.78 | 0.4 | 0.4 | 47 | 23.6 | 1.74 |
| typ_0p80V_25C | 3.5 | 4.2 | 5.9 | 317 | 353.6 | 1.34 | 0.5 | 0.5 | 47 | 30.4 | 2.24 |
| slow_0p72V_m40C | 6.5 | 6.4 | 9.2 | 226 | 551.1 | 2.08 | 1.3 | 1.3 | 47 | 78.4 | 5.76 |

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
| characterisation, threshold gates | 8.0 | 52.1 | by deck class: constraint searches per input, pattern sweep, leakage and CLK low per pattern, the rest per gate |
| characterisation, other cells | 0.2 | 1.2 | per cell of its kind, BUF_X2 priced as an inverter, and none for tap, fill and decap |
| generality set | 0.0 | 0.0 | as measured, the same at the release |
| unit tests | 2.9 | 2.9 | as measured, the same at the release |
| pin access | 0.5 | 0.5 | as measured, the same at the release |
| signoff: drc, abutment, lvs, pex, lef, original, rebuilt | 0.9 | 2.9 | per cell, 16 against 5 |
| signoff: logic | 1.2 | 7.3 | per item of a cell and corner by kind, the reduced supply at the characterisation's ratio |
| signoff: arcs | 2.2 | 16.4 | per item of a cell and corner by kind, the reduced supply at the characterisation's ratio |
| signoff: spec, truth-table bench | 0.7 | 8.8 | per simulated cycle with each gate's trials counted, the reduced supply at TLMAJ3's ratio |
| signoff: spec, joint bench | 0.8 | 4.0 | per gate and corner (none for TLDFF), the reduced supply at the characterisation's ratio |
| signoff: spec, supply check | 0.0 | 10.1 | two truth-table runs per gate at the slow reduced-supply corner's cost |
| signoff: faults | 0.7 | 2.6 | repeated at every corner, each at the truth-table bench's ratio |
| signoff: liberty, lock, routed, goals | 0.0 | 0.0 | liberty per corner, the rest as measured |
| generality signoff | 3.5 | 3.5 | as measured, the set at slow_1p08V_125C only |
| block through OpenROAD |  | 8.0 | the architecture's budget, not a measurement |
| total | 21.6 | 120.4 | |

The release projects to 120.4 minutes on two cores, 65.4 over the 55 that CI may use before more cells or corners are added. These cuts in our own run counts keep every row, corner, table point and extracted pattern. The constraint, CLK high and CLK low searches and the joint bench already start from the committed Liberty, in 4 steps on a bracket that is widened where an end misbehaves, so the measured figures hold that cut.

| cut | saving, min |
|---|---|
| one model load for each input's four searches, each arc set's delay grids, the joint bench's four searches, and the truth table with the extracted margin search | 1.5 |
| CLK high of each truth-table trial at the gate's shortest CLK high, on a 50 ps grid, never below the sense sample | 5.8 |
| both | 7.3 |

With both the release still projects to 113.1 minutes, 58.1 over 55, so no cut in our own run counts brings it under.

## Settled margin options

This section is not written by .ci/benchci.tcl. It scales the run above by ratios measured on 2026-12-21, after every margin search moved to gear, trtol 0.05, reltol 1e-5 and a 10 ps ceiling (design review R49, doc/truthtable.md, Simulator settings), and the next `make bench-ci` measures the same items instead.

| item | before | after | ratio |
|---|---|---|---|
| margin transient, core-s, one run of studies/settle.tcl | 0.483 | 1.775 | 3.7 |
| truth-table bench, both gates at both corners, core-s in `signoff run` | 94.6 | 380.1 and 500.3 | 4.0 and 5.3 |
| `make lib`, threshold gates and the other cells, core-s | 1137.9 | 1474.8 and 1760.0 | 1.30 and 1.55 |
| unit tests truth-9.5 and truth-9.6, core-min | none | 8.7 | |

The two signoff runs shared the machine with the unit tests and with the gate study, and `make lib` with other runs, so their CPU times read high. The 240 transients of the bench and the 1126 of `make lib` are the same as before.

| item of the first release, two cores | projected before, min | with the settled options, min |
|---|---|---|
| signoff: spec, truth-table bench | 8.8 | 32.6 |
| signoff: spec, supply check | 10.1 | 37.4 |
| signoff: spec, joint bench | 4.0 | 4.0 |
| characterisation, threshold gates | 52.1 | 67.7 to 80.8 |
| signoff: faults | 2.6 | at most 9.6 |
| generality signoff | 3.5 | at most 13.0 |
| unit tests | 2.9 | 7.3 |
| the rest | 36.4 | 36.4 |
| total | 120.4 | about 208 to 221 |

The benches were budgeted at 22 minutes on two cores (architecture, Budgets). With the settled options the truth-table bench, the supply check and the joint bench come to about 74 minutes, more than three times their share, and the release to about 208 to 221 minutes against the 100-minute ceiling. The bench and the supply check are scaled whole by 3.7, which overstates them a little, because their tables and model loads do not grow. The faults and the generality signoff are scaled whole by 3.7 too, which bounds them, because only their truth-table runs grow.
