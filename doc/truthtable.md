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

The margin comes from the least wrong trial and the right trial closest below it. Each deciding cycle that is wrong
at the wrong trial turns over where the line through its own two figures crosses zero, and the lesser of those
turn-overs is the margin. The lesser figure of the two cycles bends where the other cycle takes over, so a line
through it read TLMAJ3's extracted 011 at typ_1p20V_25C as 165.85 mV from the same trials that now give 168.24 mV,
against 168.96 mV in the reference run of the study below.
A pattern wrong at zero offset has margin 0 and says "wrong". A pattern right at every offset up to VDD reports VDD
and says "edge", so its margin is at least that. A schematic search that has not turned over by VDD/2 goes on to
VDD, because some patterns turn over between the two (a NOR2's 00 near 0.6 V, design review R32).

Equal weights are interchangeable in the schematic, so the schematic search runs one pattern of each weight class
(011 stands for 101 and 110 in TLMAJ3), and truth-6.4 shows 011 and 110 at the same margin to 0.1 mV. Every
extracted pattern is still searched, because a layout fault sits at one input's fingers.

margin_ratio is the extracted margin over its class's schematic margin. A schematic margin at the edge is a bound,
not a margin, so that pattern's ratio is 0 and the report names it, unless the extracted search ended at the edge
too (design review R25).

## Simulator settings

Every margin search runs with gear integration, `trtol=0.05` and `reltol=1e-5`, and at most 10 ps between time
points. The table deck reads logic levels at zero offset and keeps ngspice's own tolerances at a 10 ps ceiling.

On ngspice's own tolerances the margins moved with the step ceiling, so a reported margin depended on the
simulator more than on the gate (design review R49). We settled the options against a reference run (gear,
`trtol=0.05`, `reltol=1e-5`, 2 ps ceiling). `tclsh studies/settle.tcl SETTING ...` searches one pattern of each
weight class of TLMAJ3 and TLSUM at both 1.2 V corners, on the schematic and on the extracted netlist, at each gate's
stated CLK low of the committed Liberty files, under each setting and the reference. Its searches take 12 trials, so
that the search itself settles. doc/study-settle.txt holds every margin of its four runs on 2026-12-20 and 21. The
last run, with the margin read as the Margin section above describes, gives the first five rows below. The other
rows come from the three earlier runs, which read the margin from the lesser figure of the two cycles.

| setting | options | ceiling | worst deviation from the reference, 24 margins | core-s a transient |
|---|---|---|---|---|
| defaults_10, the bench before | ngspice's own | 10 ps | 2.78% | 0.48 |
| gear15_2 | gear, trtol 0.15, reltol 1e-4 (the characteriser's) | 2 ps | 1.02% | 1.71 |
| gear10_10 | gear, trtol 0.1, reltol 1e-5 | 10 ps | 1.02% | 1.52 |
| **gear05_10, the bench now** | gear, trtol 0.05, reltol 1e-5 | 10 ps | 0.25% | 1.78 |
| reference | the same | 2 ps | 0 | 2.19 |
| gear15_10 | gear, trtol 0.15, reltol 1e-4 | 10 ps | 3.17% | 0.73 |
| gear15_5 | the same | 5 ps | 2.29% | 0.86 |
| gear15_3 | the same | 3 ps | 1.50% | 0.98 |
| gear05_r4_10 | gear, trtol 0.05, reltol 1e-4 | 10 ps | 1.74% | 0.86 |
| gear05_r4_2 | the same | 2 ps | 1.02% | 1.30 |
| gear05_20 | gear, trtol 0.05, reltol 1e-5 | 20 ps | 0.90% | 1.42 |
| gear05_5 | the same | 5 ps | 0.90% | 1.57 |
| gear05_3 | the same | 3 ps | 0.14% | 1.63 |
| gear15_r5_2 | gear, trtol 0.15, reltol 1e-5 | 2 ps | 0.17% | 1.54 |
| fine | gear, trtol 0.05, reltol 1e-6 | 1 ps | 0.25% | 3.25 |

Core-seconds are per transient over the run's decks, taken while other runs shared the machine, so they compare
within a run and not closely between runs. In the last run the bench's settings cost 3.7 times as much per
transient as ngspice's own. Once the tolerances are tight, the ceiling barely matters, which is why
the bench keeps 10 ps. Its largest deviation is -0.25%, at TLMAJ3's schematic 011 at slow_1p08V_125C (106.03 against
106.29 mV). Before, the bench read TLMAJ3's margins 1.5 to 2.8% high on the extracted netlist and 1.3 to 2.5% low
on the schematic, so its margin_ratio read 3 to 5% high. The margins below are from the last run.

| gate | corner | netlist | pattern | bench before, mV | bench now, mV | reference, mV |
|---|---|---|---|---|---|---|
| TLMAJ3 | typ_1p20V_25C | schematic | 011 | 142.69 | 146.18 | 146.26 |
| TLMAJ3 | typ_1p20V_25C | extracted | 011 | 172.43 | 169.00 | 168.96 |
| TLMAJ3 | typ_1p20V_25C | extracted | 001 | 408.80 | 402.18 | 402.08 |
| TLMAJ3 | slow_1p08V_125C | extracted | 001 | 275.54 | 268.26 | 268.09 |
| TLSUM | typ_1p20V_25C | extracted | 1111 | 85.75 | 86.16 | 86.16 |
| TLSUM | slow_1p08V_125C | extracted | 0111 | 54.13 | 54.06 | 54.08 |

One point needs care. Near its turn-over the third cycle of TLMAJ3's extracted 001 trial at slow_1p08V_125C is not
monotonic in the offset, because the second decision there resolves slowly and leaves a residue. `tclsh
studies/settle.tcl sweep slow_1p08V_125C TLMAJ3 extracted 001 "0.262 0.265 0.268 0.271 0.274" reference` gives
these figures in volts:

| offset | second cycle | third cycle |
|---|---|---|
| 262 mV | +0.0703 | +0.6431 |
| 265 mV | +0.0450 | +0.5367 |
| 268 mV | +0.0197 | +0.0456 |
| 271 mV | -0.0058 | +0.5401 |
| 274 mV | -0.0312 | -0.0509 |

The second cycle turns over at about 270.3 mV, but the third dips towards zero just before it. A search whose trials
land in the dip reads about 268 mV, one whose trials miss it about 270.5 mV, so this margin is only defined to about
1%. Several settings in the table owe their worst deviation to this point alone (gear15_2, gear05_r4_2, gear05_5,
gear05_20 and gear10_10 read 270.5 to 270.8 mV there against the reference's 268.1 mV).

tests/truth.test holds the bench to this in CI. truth-9.5 runs the bench's own searches, with its own trial counts,
once on its settings and once on the reference's, at one pattern at T and one at T - 1 of every library gate at
every corner, on both netlists, and the two margins must agree within 1%. The pattern is the searched one with the
most inputs at 1 (011 and 001 for TLMAJ3, 1111 and 0111 for TLSUM, which set TLSUM's rows). In `tclsh tests/all.tcl
truth-9.*` on 2026-12-21 they agreed within 0.25% at all 16 points, in 81 s on eight cores and 8.7 core-minutes.
truth-9.6 then runs one reference trial 1% below each of the bench's margins and one 1% above, which must be right
and wrong, so that the search's own error counts too. It misses at TLSUM's schematic 0111 at slow_1p08V_125C and
stays in as a listed miss (tests/misses). The bench reads 65.34 mV there and the reference run 65.21 mV, but a
reference trial at 66.00 mV is still right. The third cycle's figure drops from +0.70 to -0.62 V between 66.0 and
66.5 mV there (`tclsh studies/settle.tcl sweep slow_1p08V_125C TLSUM schematic 0111 "0.0630 0.0640 0.0650 0.0655
0.0660 0.0665 0.0670 0.0680 0.0690" gear05_10 reference`), so a margin found between two trials 3 mV apart is known only to that
bracket. Ten schematic trials in place of 8 gave 65.77 mV, still short.

With TLDFF the set has 24 points (1 and 0 for TLDFF). In `tclsh tests/all.tcl` on 2026-12-21, at the CLK lows
that the pulse-width tables give at the bench's slew (150 and 210 ps for TLDFF, 167 and 237 ps for TLMAJ3), truth-9.5
agreed within 1% at all 24 points. truth-9.6 misses at five: TLSUM's schematic 0111 at slow_1p08V_125C as above,
TLDFF's extracted 0 at typ_1p20V_25C and extracted 1 at slow_1p08V_125C, which are still right 1% past the bench's
margins, and TLMAJ3's extracted 011 and 001 at slow_1p08V_125C, which are already wrong 1% under them (133.89 and
298.00 mV against the bench's 135.24 and 301.01 mV). The extracted searches take 5 trials from a bracket of half to
one and a half times the schematic margin, so at these CLK lows they land within about 2% and not 1%. The rows hold
with room at every one of these points. More extracted trials would close it, and the cost is the bench's.

## Clocks

| corner | CLK high | CLK low, library gate | CLK low, gate given by its spec | sense sample after each deciding edge | ramp | step and ceiling | load on Q and QN |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 500 ps | its stated minimum, 150, 167 and 250 ps for TLDFF, TLMAJ3 and TLSUM | 300 ps | 250 ps | 50 ps | 10 ps | 5 fF |
| slow_1p08V_125C | 800 ps | its stated minimum, 210, 237 and 370 ps for TLDFF, TLMAJ3 and TLSUM | 450 ps | 400 ps | 50 ps | 10 ps | 5 fF |

A library gate runs every trial and its table at its own stated minimum CLK low, the fall_constraint table of the
min_pulse_width arc on CLK in the corner's Liberty file in build/lib, read at the bench's 30 ps slew (its 50 ps
ramp from 20 to 80%) as OpenSTA would read it (doc/characterisation.md, Pulse widths). The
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

From `signoff run -j 4 signoff/ubatl.toml` on 2026-12-21, with the settled simulator options and each deciding
cycle's turn-over read from its own figures. The stated CLK lows are unchanged (160 and 230 ps for TLMAJ3, 250 and
370 ps for TLSUM, at typ_1p20V_25C and slow_1p08V_125C). Margins in mV, schematic then extracted.

| gate | corner | patterns | class | schematic | extracted | ratio |
|---|---|---|---|---|---|---|
| TLMAJ3 | typ_1p20V_25C | 001, 010, 100 | T - 1 | 352.7 | 402.2 | 1.140 |
| TLMAJ3 | typ_1p20V_25C | 011, 101, 110 | T | 146.2 | 168.2 | 1.151 |
| TLMAJ3 | slow_1p08V_125C | 001, 010, 100 | T - 1 | 228.9 | 270.4 to 270.5 | 1.182 |
| TLMAJ3 | slow_1p08V_125C | 011, 101, 110 | T | 106.0 | 117.7 | 1.110 |
| TLSUM | typ_1p20V_25C | 0000 | T - 1 | 630.9 | 629.8 | 0.998 |
| TLSUM | typ_1p20V_25C | 0010, 0100, 1000 | T | 310.7 | 306.2 | 0.985 |
| TLSUM | typ_1p20V_25C | 0111, 1011, 1101 | T - 1 | 85.3 | 72.2 | 0.847 |
| TLSUM | typ_1p20V_25C | 1111 | T | 65.9 | 86.2 | 1.307 |
| TLSUM | slow_1p08V_125C | 0000 | T - 1 | 591.0 | 589.4 | 0.997 |
| TLSUM | slow_1p08V_125C | 0010, 0100, 1000 | T | 257.2 | 252.4 | 0.981 |
| TLSUM | slow_1p08V_125C | 0111, 1011, 1101 | T - 1 | 65.3 | 54.1 | 0.827 |
| TLSUM | slow_1p08V_125C | 1111 | T | 52.2 | 58.6 | 1.123 |
| TLDFF | typ_1p20V_25C | 0 | T - 1 | 854.5 | 848.0 | 0.992 |
| TLDFF | typ_1p20V_25C | 1 | T | 308.8 | 280.9 | 0.910 |
| TLDFF | slow_1p08V_125C | 0 | T - 1 | 795.8 | 780.7 | 0.981 |
| TLDFF | slow_1p08V_125C | 1 | T | 256.4 | 230.4 | 0.898 |

| gate | corner | errors | margin_T_mV | margin_Tm1_mV | margin_ratio | clk_low_ps | core_s |
|---|---|---|---|---|---|---|---|
| TLMAJ3 | typ_1p20V_25C | 0 | 168.92 | 393.95 | 1.1411 | 167 | 102.2 |
| TLMAJ3 | slow_1p08V_125C | 0 | 135.24 | 301.01 | 1.3021 | 237 | 99.1 |
| TLSUM | typ_1p20V_25C | 0 | 86.16 | 72.24 | 0.8468 | 250 | 154.6 |
| TLSUM | slow_1p08V_125C | 0 | 58.62 | 54.06 | 0.8274 | 370 | 152.2 |
| TLDFF | typ_1p20V_25C | 0 | 310.39 | 872.35 | 1.0067 | 150 | 36.0 |
| TLDFF | slow_1p08V_125C | 0 | 246.14 | 805.25 | 0.9962 | 210 | 37.8 |

These rows are from `signoff run -j 8 signoff/ubatl.toml --only logic,liberty,arcs,spec,rebuilt` on 2026-12-21, at
the CLK lows that the pulse-width tables give at the bench's 30 ps slew. TLMAJ3's and TLDFF's are longer than the
margin search's 160, 230, 140 and 200 ps, because their tables rise with slew, and their margins rose with them
(TLMAJ3's margin_T at slow_1p08V_125C from 117.67 mV at 230 ps). The margins per pattern above are from the run
at the earlier CLK lows.

TLDFF has one weight class on each side of T, so it runs 2 x 8 + 2 x 5 + 1 = 27 transients.

Every row is met at both corners. Against the run on ngspice's own tolerances (the previous results), TLMAJ3's
schematic margins rose by 2.5% at typ_1p20V_25C and by 1.1% at slow_1p08V_125C, and its extracted margins at
T - 1 fell by 0.9% and 1.8%, so its margin_ratio came down by about 1% and 3%. TLSUM's least ratio at slow_1p08V_125C fell from
0.8424 to 0.8274, because its schematic 0111 now reads 65.3 mV against 64.3 mV. TLSUM's T - 1 patterns with K =
1, whose threshold bank holds K's four fingers, keep the least ratio, and one 10 ps step below the stated value it
falls under 0.8 at both corners (0.7757 at 240 ps and 0.7714 at 360 ps, tests/gates.test gates-9.1, in `tclsh
tests/all.tcl gates-9.1` on 2026-12-21).

The core-seconds rose about fourfold (16.3, 20.9, 25.0 and 32.4 before), because the settled options cost more
per transient (Simulator settings above) and this run shared the machine with the gate study. The transients are
8 schematic trials per weight class, 5 extracted trials per pattern and one table, 2 x 8 + 6 x 5 + 1 = 47 for
TLMAJ3 and 4 x 8 + 8 x 5 + 1 = 73 for TLSUM, as before.

## Planted faults

tests/faults/half_width_finger.patch halves the first weight finger of the spec's first input, whatever its name,
by cutting the bank diffusion under it to half its height. Every library threshold gate has its own pair of
[[fault]] entries with that patch, one for lvs and one for margin_ratio.

| [[fault]] | must fail | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| half_width_finger_TLMAJ3_ratio | spec:TLMAJ3_margin_ratio | ratio 0.7355 (101, 110 at 107.5 mV) | ratio 0.6156 (101, 110 at 65.3 mV) |
| half_width_finger_TLMAJ3_lvs | lvs:TLMAJ3 | caught | caught |
| half_width_finger_TLSUM_ratio | spec:TLSUM_margin_ratio | ratio 0.7217 (1000 at 224.2 mV) | ratio 0.6581 (1111 at 34.4 mV) |
| half_width_finger_TLSUM_lvs | lvs:TLSUM | caught | caught |
| half_width_finger_TLDFF_ratio | spec:TLDFF_margin_ratio | ratio 0.6075 (1 at 187.6 mV) | ratio 0.5826 (1 at 149.4 mV) |
| half_width_finger_TLDFF_lvs | lvs:TLDFF | caught | caught |

From the faults check of `signoff run -j 4 signoff/ubatl.toml` on 2026-12-21, which caught all seven entries in 288 s.
lvs names XMBL1 at W = 0.45 um in the layout against 0.6 um in the schematic in both gates. At TLMAJ3's stated CLK
low the faulty 101 and 110 keep 107.5 mV at typ_1p20V_25C against 168.2 mV healthy and 146.2 mV in the schematic.
On ngspice's own tolerances the typical corner caught it with little to spare (0.7714 against the 0.8 row),
because the schematic margin read 2.5% low and the extracted one 2% high there. In TLSUM the fault shows at
typ_1p20V_25C where A decides alone (1000, 224.2 mV against 305.5 mV at 0010 and 0100) and at slow_1p08V_125C where
A sits against K (1111, 34.4 mV against 58.6 mV healthy). Its T - 1 patterns with A at 1 gain margin (121.8 mV at
1011 and 1101 against 72.8 mV at 0111 at typ_1p20V_25C), because A is the input that argues against the decision
there.

The TLDFF rows are from `signoff run signoff/ubatl.toml --only faults -j 6` on 2026-12-21, which caught all ten
entries in 713 s. signoff has no way to run one [[fault]] alone, so the run tried every entry. In TLDFF the
halved finger leaves D at 0.75 of a unit against the 0.5 of the threshold bank, so the one pattern at T keeps 187.6
mV at typ_1p20V_25C against 280.9 mV healthy and 308.8 mV in the schematic. The table and both absolute rows still
pass, so margin_ratio alone catches it. The pattern at T - 1 gains margin (914.7 against 848.0 mV), because the
offset must raise the weaker D further to turn the decision. lvs names XMBL1 at W = 0.45 um against 0.6 um.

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
| truth-9.5 | margins at T and T - 1 of every library gate, both corners and netlists | the bench's own searches on the reference settings | within 1% at all 24 points (Simulator settings) |
| truth-9.6 | the same margins | one reference trial 1% below and one 1% above each | right below and wrong above at 19 of 24; a listed miss at TLSUM's schematic 0111, TLDFF's extracted 0 and 1 and TLMAJ3's extracted 011 and 001 (Simulator settings) |

Vth 0.40 V is the maximum-transconductance extrapolation of a 0.3/0.26 um sg13_lv_nmos at 50 mV drain voltage, tt,
25 C. With the first sizing the schematic margin was 167.5 mV, 1.57 times the square-law estimate, and truth-7.1
was a listed miss. The stronger sense PMOS lowered it to 152.0 mV, inside the factor. During evaluation BL and BR
sit at 0.2 to 0.4 V, so the bank fingers are in triode, and the triode estimate of truth-7.2 is the closer one.

The other figures, worked out from the Results run: margin_ratio at typ for TLMAJ3 is 168.2 / 146.2 = 1.150 at T
and 402.2 / 352.7 = 1.140 at T - 1, so 1.140 as reported, the least. The transient counts are worked out above. core_s is GNU
time's user and system time and is not compared with a second measurement.

## Not done

- The margins at the reduced-supply corners, which wait for the supply study.
- NOR2 and A OR NOT B (design review R5) have no spec in specs/, so their truth tables are not simulated.
- The hold-phase leakage states of design review R11.
