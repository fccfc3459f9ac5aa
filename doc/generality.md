# Generality set

The synthesiser is judged on gates that the library does not ship, because a user's first act is to change a weight.
The generality set is eight gates of our own, each a spec in tests/cases/gates/, chosen at the extremes of what the
synthesiser accepts and at the spec shapes that once broke the truth-table bench. They are built by the same `bin/tlsynth` as the library, into build/generality/cells/, and
checked through a second sign-off configuration, signoff/generality.toml, together with the library's TAP.

| gate | inputs | T | fan-in | fingers a bank | why |
|---|---|---|---|---|---|
| GEN_FANIN | A 3, B 2, C 2, D 1 | 5 | 8 | 16 | at the fan-in limit |
| GEN_W3 | A 3, B 2, C 1 | 4 | 6 | 12 | a weight-3 input, the gate that kept 1.7 mV at slow (design review R22) |
| GEN_TNEG | A -1, B -1, C -1 | -1 | 3 | 6 | T below zero, so the constant fingers sit in the input bank |
| GEN_NEG2 | A 2, B 1, C -1, D -2 | 1 | 6 | 7 | two negative weights |
| GEN_WIDE | A 2, B 2, C 1, D 1, E 1 | 4 | 7 | 14 | the 14-finger gate of design review R22 |
| GEN_FNX | F 1, N 2, X 1, K -1 | 2 | 5 | 8 | inputs named F, N, X and K, once the names of the bench's own vectors (design review R38) |
| GEN_GAP | A 2, B -2 | 1 | 4 | 5 | no pattern at sum = T, the sums being -2, 0 and 2 (design review R37) |
| GEN_SKEW | A 3, B -1 | 1 | 4 | 6 | no pattern at sum = T, the sums being -1, 0, 2 and 3 (design review R37) |

`make test` builds the set (`make generality`) and, after the library's own run, calls

    signoff run -j N signoff/generality.toml --only drc,lvs,lef,pex,original,abutment,spec

and fails when that fails. The set's gates are tests of the synthesiser, not library cells. They have no Liberty, no
Verilog model and no place in the block, so signoff's logic, liberty, arcs and routed checks do not apply to them
and are left out with `--only`. The run therefore ends in SIGNOFF PARTIAL when every check it runs passes. The
rebuilt check is left out too, because no view of the set is committed.

The spec rows are the truth-table bench's four rows for each gate (errors 0, margins at T and T - 1 of at least 20
mV, margin_ratio of at least 0.8), at slow_1p08V_125C only, because that is where a residue in the sense nodes costs
most and the CI budget holds one corner of the set. Both 1.2 V corners are covered offline by the gate study below.
The abutment run places the set and TAP together, which puts TAP above a TAP shifted by one site in the flipped row
(design review R26).

`make test` also runs the pin-access check on the set (`make pinaccess-generality`, doc/pinaccess.md): none of its
51 signal pins has fewer than 4 on-grid points.

## Results

From `signoff run -j 4 signoff/generality.toml --only drc,lvs,lef,pex,original,abutment,spec` on 2026-12-21, the
command of `make signoff-generality` on four workers, with the bench's settled simulator options (design review
R49, doc/truthtable.md), at slow_1p08V_125C. drc, lvs, lef, pex, original and abutment passed for every gate and
TAP, and every spec row was met. Each margin's sum is in parentheses.

| gate | errors | margin_T_mV | margin_Tm1_mV | margin_ratio | transients | core_s |
|---|---|---|---|---|---|---|
| GEN_FANIN | 0 | 52.51 (5) | 48.06 (4) | 1.2731 | 58 | 182.4 |
| GEN_FNX | 0 | 78.74 (2) | 84.38 (1) | 1.0321 | 89 | 216.6 |
| GEN_GAP | 0 | 402.32 (2) | 62.39 (0) | 1.0012 | 40 | 73.0 |
| GEN_NEG2 | 0 | 66.09 (1) | 37.67 (0) | 1.0063 | 92 | 187.1 |
| GEN_SKEW | 0 | 220.12 (2) | 590.59 (0) | 1.0043 | 27 | 47.6 |
| GEN_TNEG | 0 | 311.73 (-1) | 125.52 (-2) | 1.0150 | 47 | 80.3 |
| GEN_W3 | 0 | 74.47 (4) | 76.31 (3) | 1.1318 | 40 | 100.2 |
| GEN_WIDE | 0 | 69.13 (4) | 77.56 (3) | 1.1578 | 103 | 277.1 |

Against the run on ngspice's own tolerances the margins moved by 0.7% at most (GEN_FANIN's 48.41 mV at T - 1 is
now 48.06 mV) and the ratios by 0.6% at most. The set runs at clk_low_ps, 450 ps, where the settings moved its
margins far less than TLMAJ3's at its stated 160 and 230 ps (up to 2.8%). The core-seconds rose 2.7 to 3.3 times,
in a run that shared the machine with the gate study.

GEN_GAP and GEN_SKEW reach no sum of 1, so their margin_T is taken at 2. GEN_GAP's least margin is at 11, where A
and B cancel to a sum of 0 and both banks conduct four fingers. Before the change the bench read a margin of 0 for
pattern 011 of TLMAJ3's schematic with its inputs named F, N and X, and truth-7.4 now finds the margin of A, B and C
there.

The first run of this configuration, with the first sizing (two 0.3 um precharge fingers a side), failed. GEN_FANIN
decided 7 patterns wrongly, GEN_WIDE 14, and GEN_W3 kept 1.73 mV at sum = T. GEN_TNEG and GEN_NEG2 met their rows.
Its abutment failed CntB.a1, CntB.b and CntB.b2 at TAP beside TAP, which the TAP of design review R26 no longer
does.

## Gate study

`make study-gates` builds 63 gates, ten weight shapes with T over each shape's whole range (SG01 to SG55) and the
eight gates of the set, extracts them with `signoff extract` and runs the truth-table bench on each at typ_1p20V_25C
and slow_1p08V_125C. The shapes cover weights 1 to 3 of both signs and fan-in up to 8. The study builds its gates
with a limits file of its own (TLSYNTH_LIMITS), so that it reaches past the limits it measures.
studies/studygates.tcl writes doc/study-gates.csv and doc/study-gates.md, and from them synth/limits.tcl, which the
spec reader loads. Where a gate reaches no sum of T or T - 1, the bench takes that margin at the nearest reachable
sum on the same side (design review R37), and the CSV and the table give that sum.

In the run of 2026-12-21 (`CHAR_WORKERS=4 make study-gates`, 57 minutes on four workers beside other runs, 215
core-minutes, with the bench's settled simulator options), 56 of the 63 gates met every row at both corners, the
set's eight among them. The run's own collect step stopped, because its report reader still expected no margin
where no pattern reaches T or T - 1. The reader now takes the bench's figures with their sums, and `tclsh
studies/studygates.tcl collect` and `publish` wrote the CSV, the table and the limits from that run's reports. The
limits and the seven failing gates are those of the run of 2026-12-20 on ngspice's own tolerances. The seven are the
gates whose banks must tell 12 or more conducting fingers from one fewer, such as A 3, B 2, C 1 with T = 6, where 111
leaves 12 input fingers against 11 threshold fingers. The schematic of that gate decides 111 wrongly at
typ_1p20V_25C. Bank currents do not add linearly, because the footer and latch stack limits them, so one finger in
twelve is too small a difference for the sense amplifier. Every gate at 11 fingers or fewer met its rows. The least
margin among them was 23.2 mV, at T - 1 of SG52 (A 3, B 1, C -1, D -3 with T = 1) at slow_1p08V_125C, close to the
20 mV floor. The failures therefore follow the decision size, the most fingers either bank conducts at a pattern
whose sum is T or T - 1, and not the fan-in.

| limit | value | meaning |
|---|---|---|
| max_decision | 11 | most fingers either bank conducts at sum = T or T - 1 |
| max_fanin | 8 | sum of abs(weight) over the inputs |
| max_weight | 3 | abs(weight) of any input |

The decision limit is chosen first, as the largest measured decision at and below which every swept gate met its
rows at both corners. The fan-in and weight limits are then the largest measured within it, so none goes past what
the sweep measured. A spec past a limit is refused with the spec file, the key, the limit and the limits file named:

    tests/cases/spec/refused/over_decision.spec: threshold: T = 6 makes the banks compare 12 fingers with 11, past the decision limit of 11 (limits.tcl, max_decision)
    tests/cases/spec/refused/over_weight.spec: inputs: weight 4 of A is past the weight limit of 3 (limits.tcl, max_weight)

The study took 69 core-minutes on ngspice's own tolerances and 215 with the settled ones, so it is not part of CI.
`tclsh studies/studygates.tcl collect` rebuilds the CSV from the reports of the last run, and `publish` rewrites the
table and the limits from the committed CSV alone. A unit test checks that synth/limits.tcl is what the CSV gives.
