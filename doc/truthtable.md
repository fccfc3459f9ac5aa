# Truth-table bench

benches/truthtable.tcl checks one threshold gate at one corner. signoff runs it as the [[bench]] truth_NAME of
signoff/ubatl.toml, once per corner, on the gate's extracted netlist:

    tclsh benches/truthtable.tcl TLMAJ3

It reads the gate from its spec, writes three decks into signoff's run folder and runs each in one ngspice process
with one thread:

| deck | netlist | runs |
|---|---|---|
| schematic.sp | spice/NAME.spice, renamed NAME_schematic | margin search of every pattern at sum = T and T - 1, from 0 to VDD/2 |
| table.sp | extracted | every pattern at zero offset, after both previous results |
| extracted.sp | extracted | margin search of the same patterns, seeded by the schematic margins |

It prints one row per searched pattern, then the figures that the specification's rows read.

| figure | meaning | limit (specification) |
|---|---|---|
| errors | wrong Q or QN over the table | 0 |
| margin_T_mV | least extracted margin at sum = T | at least 20 mV |
| margin_Tm1_mV | least extracted margin at sum = T - 1 | at least 20 mV |
| margin_ratio | least extracted-to-schematic margin ratio over the searched patterns | at least 0.8 |
| transients | transients run, all three decks | none |
| core_s | user and system CPU time of the three ngspice processes, from GNU time | none |

## Table

The table deck runs every pattern twice in one transient, first after the extreme pattern of the opposite result
and then after the extreme pattern of the same result, so every pattern follows both previous decisions. The extreme
of Q = 1 has every positive input at 1 and every negative input at 0, and that of Q = 0 the reverse. Q and QN are
sampled 10 ps before the next rising edge, at the end of CLK low, so the latch must have held the decision through
the precharge. A level counts only within 0.2 VDD of its rail. A pattern with one
output out of level, or on the wrong rail, is one error.

## Margin

The margin of a pattern is the offset on its inputs at 1 that turns the decision over. Every input at 1 moves by the
same offset, against the correct output: for Q = 1 the positive inputs go down and the negative inputs go up, and
for Q = 0 the positive inputs go up, above VDD if need be, and the negative inputs go down. Inputs at 0 stay at 0,
because below Vth a lower 0 does nothing (design review R1). A pattern with no input at 1 has no margin and is listed
as such.

A trial is one two-cycle transient. The first cycle holds the extreme pattern of the opposite result. The inputs
change in the middle of its CLK high, CLK stays low for the corner's CLK low (Clocks), and the second edge decides
the pattern with its offset. The trial's figure is the sense-node difference SR - SL a fixed time after the second
edge, signed so that it is positive when the decision is right. It changes sign at the margin, so the search needs
no latch output.

| search | start | steps, counting the first trials |
|---|---|---|
| schematic | f(0), then f(VDD/2), then regula falsi (Illinois) on the bracket | 8 |
| extracted | f at 0.5 and 1.5 times the schematic margin, then Illinois; if 0.5 times is wrong, f(0) and the bracket 0 to 0.5 times | 5 |

The margin is the zero of the line through the right trial closest below the least wrong one and that wrong trial.
A pattern wrong at zero offset has margin 0 and says "wrong". A pattern never wrong within the bracket reports the
highest offset tried and says "edge", so its margin is at least that. A pattern wrong on the schematic has one
extracted trial at zero offset.

## Clocks

| corner | CLK high | CLK low | sense sample after the edge | ramp | step | load on Q and QN |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 500 ps | 300 ps | 250 ps | 50 ps | 10 ps | 5 fF |
| slow_1p08V_125C | 800 ps | 450 ps | 400 ps | 50 ps | 10 ps | 5 fF |

Every trial and the table use the CLK low of this table. `tclsh benches/truthclock.tcl` (4 minutes on one core)
ran the schematic TLMAJ3's table at zero offset with CLK low on a 50 ps grid, and the sense sample of the schematic
margin search over a range:

| corner | CLK low: errors of 32 cycles | shortest right, every longer right too | used |
|---|---|---|---|
| typ_1p20V_25C | 100: 16, 150: 16, 200: 6, 250: 0, 300: 0 | 250 ps | 300 ps |
| slow_1p08V_125C | 200: 16, 250: 17, 300: 6, 350: 0, 400: 0, 450: 0 | 350 ps | 450 ps |

The bench's low times are 1.2 and 1.29 times the shortest right ones, as room for the wiring capacitance that the
extracted gate adds to SL and SR; the extracted table was not swept. The characteriser's minimum CLK-low pulse width must not be shorter than the low time
used here, or the margins would not hold for the shortest cycle the Liberty allows.

| corner | sense sample after the edge | margin of 011 |
|---|---|---|
| typ_1p20V_25C | 150, 200, 250, 300, 350 ps | 189.9, 188.0, 187.2, 186.8, 186.5 mV |
| slow_1p08V_125C | 250, 400, 550, 700 ps | 156.6, 154.8, 154.3, 152.5 mV |

The margin moves by 3.4 mV over 200 ps at typ and 4.1 mV over 450 ps at slow, so the sample at 250 and 400 ps sits
where the sense difference has settled.

## Results

From `make test` in this checkout on 2026-12-20 (signoff run signoff/ubatl.toml, its spec stage 60 s on eight
cores). Margins in mV, schematic then extracted.

| gate | corner | pattern | class | schematic | extracted | ratio |
|---|---|---|---|---|---|---|
| TLMAJ3 | typ_1p20V_25C | 001, 010, 100 | T - 1 | 516.7 | 560.2 | 1.084 |
| TLMAJ3 | typ_1p20V_25C | 011, 101, 110 | T | 187.2 | 201.9 | 1.079 |
| TLMAJ3 | slow_1p08V_125C | 001, 010, 100 | T - 1 | 350.2 | 352.2 | 1.006 |
| TLMAJ3 | slow_1p08V_125C | 011, 101, 110 | T | 154.8 | 154.1 | 0.995 |
| TLSUM | typ_1p20V_25C | 0010, 0100, 1000 | T | 334.2 | 328.8 | 0.984 |
| TLSUM | typ_1p20V_25C | 1111 | T | 86.9 | 112.0 | 1.290 |
| TLSUM | typ_1p20V_25C | 0111, 1011, 1101 | T - 1 | 106.8 | 115.2 | 1.079 |
| TLSUM | slow_1p08V_125C | 0010, 0100, 1000 | T | 281.6 | 269.0 | 0.955 |
| TLSUM | slow_1p08V_125C | 1111 | T | 70.8 | 76.8 | 1.085 |
| TLSUM | slow_1p08V_125C | 0111, 1011, 1101 | T - 1 | 85.5 | 86.3 | 1.009 |

TLSUM's 0000 (sum 0, T - 1) has no input at 1 and no margin. The inputs are ideal sources and the extraction has no
wire resistance, so patterns of one class and equal weights give the same margin to the last digit.

| gate | corner | errors | margin_T_mV | margin_Tm1_mV | margin_ratio | transients | core_s |
|---|---|---|---|---|---|---|---|
| TLMAJ3 | typ_1p20V_25C | 0 | 201.93 | 560.22 | 1.0790 | 79 | 36.2 |
| TLMAJ3 | slow_1p08V_125C | 0 | 154.05 | 352.18 | 0.9952 | 79 | 44.0 |
| TLSUM | typ_1p20V_25C | 0 | 112.03 | 115.20 | 0.9840 | 92 | 45.2 |
| TLSUM | slow_1p08V_125C | 0 | 76.83 | 86.29 | 0.9552 | 92 | 56.9 |

All rows meet the specification. The four runs took 182.3 core-seconds for 342 transients, 0.53 core-seconds a
transient with model loading, from 0.46 (TLMAJ3, typ) to 0.62 (TLSUM, slow), while the rest of signoff ran beside
them on the same cores. That is over the 0.45 core-seconds a transient that the architecture's Budgets asks for.

TLSUM's 1111 is the one pattern whose extracted margin is well above the schematic one (ratio 1.29 at typ). The
margin_ratio limit is a lower bound, so it does not catch a layout that helps one pattern; the gap is not explained
yet.

## Planted faults

| [[fault]] | patch | must fail | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|---|
| half_width_finger_ratio | one input finger of TLMAJ3 (A's first) at half width | spec:TLMAJ3_margin_ratio | ratio 0.7237 (101, 110 at 135.4 mV) | ratio 0.6898 (101, 110 at 106.8 mV) |
| half_width_finger_lvs | the same patch | lvs:TLMAJ3 | caught | caught |

Both were caught in the same `make test` run. The ratio fault lies 0.08 under the 0.8 limit at typ, so a fault of
about two thirds of a finger would pass. Pattern 100 turns over no more within its extracted bracket and reports the
edge, 775.1 mV at typ.

## Second calculations

The margins and the error count were set beside a hand calculation or a second simulation in tests/truth.test.

| test | figure | second value | result |
|---|---|---|---|
| truth-7.1 | TLMAJ3 schematic margin at T, typ | square law, both banks saturated: Vov (1 - sqrt(3/4)) with Vth 0.40 V, 107 mV | miss: 187 mV simulated, ratio 1.75 against the 1.5 allowed |
| truth-7.2 | TLMAJ3 schematic margin at T, typ | triode law: the bank current goes as Vov, so the offset is Vov / 4, 200 mV | within 1.5 |
| truth-7.3 | TLMAJ3 schematic margin at T, typ | bisection on Q at the end of CLK high, one transient a step | within 5% (181.0 mV) |
| truth-5.1, 5.2 | the search itself | a stand-in gate of behavioural sources, tanh of the input sum, with a known turn-over | found within 1 mV; 2 mV past VDD/2 reports the edge; a turn-over below half the seed is found |
| truth-6.1 | margin at T - 1 | schematic TLMAJ3 with its threshold bank one finger short (R1) | under 10 mV |
| truth-6.2 | errors | schematic TLSUM with K and A swapped at the instance | errors above 0, and 0 unswapped |

Vth 0.40 V is the maximum-transconductance extrapolation of a 0.3/0.26 um sg13_lv_nmos at 50 mV drain voltage, tt,
25 C. The square-law miss is listed in tests/misses: during evaluation BL and BR sit at 0.2 to 0.4 V, so the bank
fingers are in triode and the triode estimate holds.

The other figures, worked out from the run above: margin_ratio at typ for TLMAJ3 is 201.93 / 187.2 = 1.079, as
reported. The transients are 8 schematic trials and 5 extracted trials for each searched pattern, plus the table:
6 x 13 + 1 = 79 for TLMAJ3 and 7 x 13 + 1 = 92 for TLSUM, as reported. core_s is GNU time's user and system time
and is not compared with a second measurement.

## Not done

- The margins at the reduced-supply corners: those corners wait for the supply study.
- NOR2 and A OR NOT B (design review R5) have no spec in specs/, so their truth tables are not simulated.
- The hold-phase leakage states of design review R11.
- The CLK low of the trials is not tied to the Liberty minimum pulse width; that comes with sequential Liberty.
