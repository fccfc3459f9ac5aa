# Truth-table bench

benches/truthtable.tcl checks one threshold gate at one corner. signoff runs it as the [[bench]] truth_NAME of
signoff/ubatl.toml, once per corner, on the gate's extracted netlist:

    tclsh benches/truthtable.tcl TLMAJ3

It reads the gate from its spec, writes three decks into signoff's run folder and runs each in one ngspice process
with one thread, through the runner in char/ngspice.tcl:

| deck | netlist | runs |
|---|---|---|
| schematic.sp | spice/NAME.spice, renamed NAME_schematic | margin search of one pattern of each weight class at sum = T and T - 1 |
| table.sp | extracted | every pattern at zero offset, after both previous results |
| extracted.sp | extracted | margin search of every pattern at sum = T and T - 1, seeded by its class's schematic margin |

It prints one row per searched pattern, then these figures:

| figure | meaning | limit (specification) |
|---|---|---|
| errors | wrong Q or QN over the table | 0 |
| margin_T_mV | least extracted margin at sum = T | at least 20 mV |
| margin_T_sum | the sum of margin_T's patterns, T unless no pattern reaches it | none |
| margin_Tm1_mV | least extracted margin at sum = T - 1 | at least 20 mV |
| margin_Tm1_sum | the sum of margin_Tm1's patterns, T - 1 unless no pattern reaches it | none |
| margin_ratio | least extracted-to-schematic margin ratio over the searched patterns | at least 0.8 |
| transients | transient runs, all three decks | none |
| cycles | clock cycles simulated, all three decks | none |
| core_s | user and system CPU time of the three ngspice processes, from GNU time | none |

Some gates reach no pattern at sum = T or T - 1. Inputs {A 2 B -2} with T = 1 reach only -2, 0 and 2, and {A 3 B
-1} with T = 1 only -1, 0, 2 and 3. The bench therefore searches the least reachable sum of at least T for
margin_T and the greatest reachable sum below T for margin_Tm1, and prints each sum beside its margin (2 and 0 for
both gates, design review R37). A gate with no pattern on one side of T is constant, which the spec reader refuses,
and the bench fails on it.

The decks name each input's node with the prefix in_ (in_a for input A) and the bench's own ngspice vectors with
tb_ (tb_x, tb_f, tb_n). Input names are single capitals, and an input F once shared the node name f with the trial
vector, so every search of that gate read the node and stopped at its first trial with a margin of 0 (design review
R38). The characteriser's and the energy bench's decks use the same input nodes.

## Table

The table deck runs every pattern twice in one transient, first after the extreme pattern of the opposite result
and then after the extreme pattern of the same result. The extreme of Q = 1 has every positive input at 1 and every
negative input at 0, and that of Q = 0 the reverse. Q and QN are sampled 10 ps before the next rising edge, at the
end of CLK low, so the latch must have held the decision through the precharge. A level counts only within 0.2 VDD
of its rail, and a pattern with one output out of level, or on the wrong rail, is one error.

## Margin

The margin of a pattern is the input offset that turns the decision over. Every input moves by the same offset
against the correct output, the inputs at 0 as well as those at 1. For Q = 1 the positive-weight inputs go down and
the negative-weight inputs go up, and for Q = 0 the other way, above VDD if need be. Moving only the inputs at 1
overstated TLMAJ3's margin at T - 1, because the inputs at 0 conduct once they are raised past the threshold
voltage (design review R24).

A trial is one transient of three cycles. The first holds the extreme pattern of the opposite result. The inputs
change to the pattern with its offset in the middle of that cycle's CLK high, and the second and third edges both
decide it, so the second follows a cycle with the opposite result and the third one with its own. The sense
residue can favour either (design review R23), and a trial is right only when both decisions are. Its figure is
the lesser of the two signed sense-node differences SR - SL, each sampled a fixed time after its edge and positive
when right, so it changes sign at the margin and the search needs no latch output.

| search | offsets tried first | then | trials |
|---|---|---|---|
| schematic | 0, VDD/2, VDD, going up while right | regula falsi (Illinois) on the bracket | 8 |
| extracted | half the schematic margin, then 1.5 times it and VDD going up while right, or 0 if wrong | Illinois on the bracket | 5 |

The margin is the zero of the line through the right trial closest below the least wrong one and that wrong trial.
A pattern wrong at zero offset has margin 0 and says "wrong". A pattern right at every offset up to VDD reports VDD
and says "edge", so its margin is at least that. A schematic search that has not turned over by VDD/2 goes on to
VDD, because some patterns turn over between the two (a NOR2's 00 near 0.6 V, design review R32).

Equal weights are interchangeable in the schematic, so the schematic search runs one pattern of each weight class
(011 stands for 101 and 110 in TLMAJ3), and truth-6.4 shows 011 and 110 at the same margin to 0.1 mV. Every
extracted pattern is still searched, because a layout fault sits at one input's fingers.

margin_ratio is the extracted margin over its class's schematic margin. A schematic margin at the edge is a bound,
not a margin, so that pattern's ratio is 0 and the report names it, unless the extracted search ended at the edge
too (design review R25).

## Clocks

| corner | CLK high | CLK low, library gate | CLK low, gate given by its spec | sense sample after each deciding edge | ramp | step | load on Q and QN |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 500 ps | its stated minimum, 200 ps for TLMAJ3 and TLSUM | 300 ps | 250 ps | 50 ps | 10 ps | 5 fF |
| slow_1p08V_125C | 800 ps | its stated minimum, 300 ps for TLMAJ3 and TLSUM | 450 ps | 400 ps | 50 ps | 10 ps | 5 fF |

A library gate runs every trial and its table at its own stated minimum CLK low, the fall_constraint of the
min_pulse_width arc on CLK in the corner's Liberty file in build/lib (doc/characterisation.md, Pulse widths). The
bench prints it as clk_low_ps and, as clk_low_spare_ps, what is left of the corner parameter clk_low_ps of
signoff/corners.toml, which signoff hands to the bench as SIGNOFF_CLK_LOW_PS. That parameter is the library's
promise that every threshold gate works with CLK low at least that long, and the row NAME_clk_low holds each gate's
minimum at or below it. A gate given by its spec and schematic, as in the generality set, has no Liberty file and
runs at clk_low_ps. `tclsh studies/truthclock.tcl` (81 s on one core) ran the schematic TLMAJ3's table at zero offset with
CLK low on a 50 ps grid, and the margin of 011 over a range of sense samples:

| corner | CLK low: errors of 32 cycles | shortest right, every longer right too | clk_low_ps |
|---|---|---|---|
| typ_1p20V_25C | 100: 16, 150: 16, 200: 6, 250: 0, 300: 0 | 250 ps | 300 ps |
| slow_1p08V_125C | 200: 16, 250: 17, 300: 6, 350: 0, 400: 0, 450: 0 | 350 ps | 450 ps |

| corner | sense sample after the edge | margin of 011 |
|---|---|---|
| typ_1p20V_25C | 150, 200, 250, 300, 350 ps | 163.9, 166.5, 167.5, 167.9, 168.2 mV |
| slow_1p08V_125C | 250, 400, 550, 700 ps | 121.4, 123.6, 124.2, 125.5 mV |

clk_low_ps leaves one step at typ and two at slow over the schematic's shortest, as room for the wiring that the
extracted gate adds to SL and SR. The extracted table was not swept. The margin moves by 1.0 mV from the 250 ps
sample to the last at typ and by 1.9 mV from the 400 ps sample at slow, so the samples sit where the difference
has settled.

## Results

From `signoff run -j 6 signoff/ubatl.toml` on 2026-12-20, on the change that states each gate's CLK low where every
truth-table row holds (160 and 230 ps for TLMAJ3, 250 and 370 ps for TLSUM, at typ_1p20V_25C and
slow_1p08V_125C). Margins in mV, schematic then extracted.

| gate | corner | patterns | class | schematic | extracted | ratio |
|---|---|---|---|---|---|---|
| TLMAJ3 | typ_1p20V_25C | 001, 010, 100 | T - 1 | 344.0 | 405.6 | 1.179 |
| TLMAJ3 | typ_1p20V_25C | 011, 101, 110 | T | 142.7 | 163.9 | 1.148 |
| TLMAJ3 | slow_1p08V_125C | 001, 010, 100 | T - 1 | 226.4 | 275.5 | 1.217 |
| TLMAJ3 | slow_1p08V_125C | 011, 101, 110 | T | 104.8 | 120.2 | 1.147 |
| TLSUM | typ_1p20V_25C | 0000 | T - 1 | 630.8 | 629.8 | 0.998 |
| TLSUM | typ_1p20V_25C | 0010, 0100, 1000 | T | 310.4 | 306.0 | 0.986 |
| TLSUM | typ_1p20V_25C | 0111, 1011, 1101 | T - 1 | 85.0 | 72.4 | 0.852 |
| TLSUM | typ_1p20V_25C | 1111 | T | 65.2 | 85.8 | 1.316 |
| TLSUM | slow_1p08V_125C | 0000 | T - 1 | 590.8 | 589.5 | 0.998 |
| TLSUM | slow_1p08V_125C | 0010, 0100, 1000 | T | 256.9 | 252.4 | 0.982 |
| TLSUM | slow_1p08V_125C | 0111, 1011, 1101 | T - 1 | 64.3 | 54.1 | 0.842 |
| TLSUM | slow_1p08V_125C | 1111 | T | 51.7 | 58.4 | 1.129 |

| gate | corner | errors | margin_T_mV | margin_Tm1_mV | margin_ratio | clk_low_ps | core_s |
|---|---|---|---|---|---|---|---|
| TLMAJ3 | typ_1p20V_25C | 0 | 163.86 | 405.65 | 1.1484 | 160 | 16.3 |
| TLMAJ3 | slow_1p08V_125C | 0 | 120.19 | 275.51 | 1.1467 | 230 | 20.9 |
| TLSUM | typ_1p20V_25C | 0 | 85.75 | 72.38 | 0.8520 | 250 | 25.0 |
| TLSUM | slow_1p08V_125C | 0 | 58.43 | 54.13 | 0.8424 | 370 | 32.4 |

Every row is met at both corners. At TLMAJ3's stated CLK low the schematic margins sit below the extracted ones,
which they did not at 200 and 300 ps (162.6 mV at T at typ, against 142.7 mV now), so its ratio is above 1. TLSUM's
T - 1 patterns with K = 1, whose threshold bank holds K's four fingers, keep the least ratio, and one 10 ps step
below the stated value it falls under 0.8 at both corners (0.7822 at 240 ps and 0.7726 at 360 ps, tests/gates.test
gates-9.1). At the earlier stated values, 200 and 300 ps, it was 0.6348 and 0.6709 (design review R35).

The transients are 8 schematic trials per weight class, 5 extracted trials per pattern and one table, 2 x 8 + 6 x 5
+ 1 = 47 for TLMAJ3 and 4 x 8 + 8 x 5 + 1 = 73 for TLSUM, as before.

## Planted faults

tests/faults/half_width_finger.patch halves the first weight finger of the spec's first input, whatever its name,
by cutting the bank diffusion under it to half its height. Every library threshold gate has its own pair of
[[fault]] entries with that patch, one for lvs and one for margin_ratio.

| [[fault]] | must fail | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| half_width_finger_TLMAJ3_ratio | spec:TLMAJ3_margin_ratio | ratio 0.7714 (101, 110 at 110.1 mV) | ratio 0.6353 (101, 110 at 66.6 mV) |
| half_width_finger_TLMAJ3_lvs | lvs:TLMAJ3 | caught | caught |
| half_width_finger_TLSUM_ratio | spec:TLSUM_margin_ratio | ratio 0.7219 (1000 at 224.1 mV) | ratio 0.6604 (1111 at 34.2 mV) |
| half_width_finger_TLSUM_lvs | lvs:TLSUM | caught | caught |

From `signoff run -j 4 signoff/ubatl.toml --only faults` on 2026-12-20, which caught all six entries in 327 s. lvs
names XMBL1 at W = 0.45 um in the layout against 0.6 um in the schematic in both gates. At TLMAJ3's stated CLK low
the faulty 101 and 110 keep 110.1 mV at typ_1p20V_25C against 163.9 mV healthy and 142.7 mV in the schematic. The
typical corner catches it with little to spare (0.7714 against the 0.8 row), because the schematic margin sits under
the healthy extracted one at this CLK low, as it did at 300 ps, where the ratio had been 0.8533 and passed (design
review R34). In TLSUM the fault shows at typ_1p20V_25C where A decides alone (1000, 224.1 mV against 305.4 mV at 0010
and 0100) and at slow_1p08V_125C where A sits against K (1111, 34.2 mV against 58.4 mV healthy). Its T - 1 patterns
with A at 1 gain margin (121.8 mV at 1011 and 1101 against 73.0 mV at 0111), because A is the input that argues
against the decision there.

tests/truth.test plants two gates whose decision depends on the previous one, each as a patch in tests/cases/truth
to a copy of the TLMAJ3 schematic. In same_history.patch one unit of each bank is gated against the last decision,
so the gate is wrong only after a cycle with the same result, and truth-6.5 shows its trial right in the second
cycle and wrong in the third. In opposite_history.patch the unit is gated with the last decision, and truth-6.6
shows the trial wrong in the second cycle. Both gates give errors in the table.

## Second calculations

| test | figure | second value | result |
|---|---|---|---|
| truth-7.1 | TLMAJ3 schematic margin at T, typ | square law, both banks saturated: Vov (1 - sqrt(3/4)) with Vth 0.40 V, 107 mV | within 1.5: 152.0 mV simulated, ratio 1.42 |
| truth-7.2 | TLMAJ3 schematic margin at T, typ | triode law: the bank current goes as Vov, so the offset is Vov / 4, 200 mV | within 1.5 |
| truth-7.3 | TLMAJ3 schematic margin at T, typ | bisection on Q at the end of CLK high of both deciding cycles, one transient a step | within 5% |
| truth-5.1 to 5.4 | the search itself | a stand-in gate of behavioural sources, tanh of the input sum, with a known turn-over | found within 1 mV past VDD/2 and just inside VDD; 2 mV past VDD reports the edge; a turn-over below half the seed and above 1.5 times it is found |
| truth-6.1 | margin at T - 1 | schematic TLMAJ3 with its threshold bank one finger short (R1) | under 10 mV |
| truth-6.2 | errors | schematic TLSUM with K and A swapped at the instance | errors above 0, and 0 unswapped |

Vth 0.40 V is the maximum-transconductance extrapolation of a 0.3/0.26 um sg13_lv_nmos at 50 mV drain voltage, tt,
25 C. With the first sizing the schematic margin was 167.5 mV, 1.57 times the square-law estimate, and truth-7.1
was a listed miss. The stronger sense PMOS lowered it to 152.0 mV, inside the factor. During evaluation BL and BR
sit at 0.2 to 0.4 V, so the bank fingers are in triode, and the triode estimate of truth-7.2 is the closer one.

The other figures, worked out from the Results run: margin_ratio at typ for TLMAJ3 is 163.9 / 142.7 = 1.149 at T
and 405.6 / 344.0 = 1.179 at T - 1, so 1.148 as reported, the least. The transient counts are worked out above. core_s is GNU
time's user and system time and is not compared with a second measurement.

## Not done

- The margins at the reduced-supply corners, which wait for the supply study.
- NOR2 and A OR NOT B (design review R5) have no spec in specs/, so their truth tables are not simulated.
- The hold-phase leakage states of design review R11.
