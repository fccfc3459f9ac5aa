# Characterisation

The library's Liberty files come from our own ngspice runs on the netlists that `signoff extract` writes to
build/extracted/. `make lib` builds the cells, runs `tclsh char/char.tcl` and then `tclsh char/verilog.tcl`, and
leaves one Liberty file per corner in build/lib/ and one Verilog model per cell in build/verilog/. `make views`
copies both into lib/ and verilog/, where signoff's rebuilt check compares them with a fresh build.

## How a cell is simulated

The characteriser writes each deck around the extracted subcircuit with the same header that signoff gives its
own benches: the kit's model sections for the corner's process, `.option seed=1`, the temperature, `vdd` and the
corner's parameters (`fbb`, `clk_low_ps`). VNW is driven at `vdd - fbb`, so the bias follows the corner as it does
in signoff's `bias` key. The corners are read from signoff/corners.toml, never retyped, and char/ngspice.tcl
writes the header. The benches take both from the same file.

| corner | models | VDD | temperature | VNW |
|---|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C | 1.20 V |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C | 1.08 V |

Delays are taken at 50% of the swing and slews from 20 to 80%, with no derating, as in the kit's own Liberty. An
input is a straight ramp from rail to rail, so a table slew of 0.15 ns is a ramp of 0.25 ns. The file states the
same ramp as its `normalized_driver_waveform`, and signoff's arcs check drives its inputs the same way.

An inverter deck holds one input slew and steps through the five loads with `alterparam` and `reset`, so the
models load once per row. Each transient raises the input, waits, and lowers it again, so one transient gives
both output edges, both slews, the energy of each edge and the charge the input takes. The step is 1 ps. Leakage
comes from an operating point per input state, with every supply counted.

| figure | from the transient |
|---|---|
| cell_rise, cell_fall | input at 50% to output at 50% |
| rise_transition, fall_transition | output from 20 to 80% |
| rise_power | energy from VDD and VNW while the output rises, less the load's C VDD^2 and the leakage |
| fall_power | energy from VDD and VNW while the output falls, less the leakage |
| rise_capacitance, fall_capacitance | charge into A on that edge over VDD, at the middle grid point |
| capacitance | the greater of the two |

fall_power is slightly negative for INV_X1. While A rises, the gate-drain overlap of the PMOS pushes charge back
into VDD before the output has moved, and the falling output itself draws nothing from the supply. The sum of
rise and fall is what signoff compares, and it is positive.

TIE has no input. Its only figure is the leakage in its held state (HI high, LO low), which the deck reaches with a
`.nodeset`. HI and LO are constant outputs with no arcs.

FILL and DECAP are physical cells. FILL has no device and no deck, and its leakage is 0. DECAP's one deck is the
leakage at its operating point with VDD and VNW on, most of it gate tunnelling (811.6 pW for DECAP_4 and 2617.9 pW
for DECAP_8 at typ_1p20V_25C).

Every deck prints its results as lines `measure NAME KEY VALUE`. The run fails, naming the deck, when ngspice
exits with an error, prints an error line, a failed measure, "singular matrix" or "timestep too small", or when a
record is missing, garbled, repeated or not a number. Nothing falls back to a default. char/ngspice.tcl holds this
check and the runner, and the benches use the same file.

The decks run in a pool with one worker per core (`nproc`, or `CHAR_WORKERS`). Each worker has its own run folder
under build/char/ with the kit's `.spiceinit` and `set num_threads=1`, and each ngspice process runs one thread.
When a deck fails, no further deck is started, the running ones finish, and the run fails.

## Liberty

The files are build/lib/ubatl_typ_1p20V_25C.lib and build/lib/ubatl_slow_1p08V_125C.lib. Units are ns, pF, V, uA,
kohm, pW for leakage and pJ for internal energy. Every cell has the pg_pins VDD (primary_power), VSS
(primary_ground) and VNW (nwell), each with its voltage_map.

| table | cells | index_1 | index_2 |
|---|---|---|---|
| delay and slew, internal energy | INV_X1 | input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns | load 0.001, 0.004, 0.012, 0.035, 0.1 pF |
| CLK to Q and QN, internal energy on Q | threshold gates | CLK slew 0.02, 0.05, 0.15, 0.4 ns | load 0.002, 0.006, 0.02, 0.06 pF |
| internal energy on CLK | threshold gates | CLK slew 0.02, 0.05, 0.15, 0.4 ns | |
| setup, hold | threshold gates | CLK slew 0.05 ns | data slew 0.05 ns |

TAP has no signal pin and no Liberty cell, which signoff notes. FILL and DECAP have Liberty cells as the kit's own
fillers do: area, cell_footprint "fill" or "decap", cell_leakage_power, dont_touch, dont_use and is_filler_cell or
is_decap_cell, with the three pg_pins and no signal pin (doc/fill.md).

## Threshold gates

To every tool a threshold gate is a flip-flop. Its Liberty cell has an `ff (IQ, IQN)` group clocked on CLK, whose
next_state is the threshold function as the sum of its prime implicants: for TLSUM
`(C&!K)|(B&!K)|(A&!K)|(A&B&C)`. Q's function is IQ and QN's is IQN. The decks live in char/gates.tcl and run in
the characteriser's pool in two rounds, because the CLK to Q tables need the pattern sweep first.

A deck's cycles have CLK high and low for 1.2 ns each at typ_1p20V_25C and 1.8 ns at slow_1p08V_125C, long
enough for the slowest edge at the largest load to settle. The first cycle captures a pattern that sets the
output opposite to the one measured, so every measured edge switches Q and QN. A DC operating point leaves the
output latch balanced, so this first capture is also what starts each deck from a known state. Inputs change in
the middle of CLK low. The transients use gear integration with `trtol=0.15` and `reltol=1e-4`, a 2 ps step and at
most 20 ps between points. With the default tolerances the output slews came out 4 to 8 ps above signoff's own
runs, and TLMAJ3's QN slew at slow_1p08V_125C, 0.15 ns and 2 fF was still 2.2 ps over with `trtol` alone.

**Pattern sweep.** CLK to Q depends strongly on the pattern, because the sense amplifier resolves slowly when the
sum is near T. One transient for each pattern, after the strongest opposite pattern, measures both edges of Q and
QN at the middle grid point (0.05 ns CLK slew, 6 fF on each output), and the pattern then runs once more, a cycle
in which Q holds, for the energy below. The sweep picks, for each output edge, the slowest pattern that makes that
edge. Equal delays go to the first pattern in binary order.

**CLK to Q tables.** Each output edge has an arc with no `when` and full 4 by 4 delay and slew tables, which holds
the sweep's slowest pattern, because signoff compares a table with the slowest side state that its condition allows,
and OpenSTA uses it for setup. One transient for each grid point runs its patterns one after another (strongest 0,
slowest Q rise, slowest Q fall, and QN's own patterns where they differ), so it gives both edges of both outputs.

The fastest arcs cover the whole grid, because the fastest pattern moves with CLK slew: at slow_1p08V_125C TLSUM's
Q falls fastest with 0011 at 0.05 ns and with 0001 at 0.4 ns. A train of every pattern runs at each grid point:
after a cycle that clears the gate, patterns that set it take turns with patterns that clear it, so Q toggles on
every cycle (17 cycles for TLSUM, 9 for TLMAJ3, 3 for TLDFF; where one kind runs out, its strongest pattern fills
in, unmeasured). Each output edge then has an arc for every pattern that is the fastest at one grid point or more,
whose `when` is the pattern's full minterm and whose tables hold that pattern alone. OpenSTA's min analysis takes
the least of them for hold.

**Setup and hold.** Each input has scalar setup and hold for each data edge, taken at 0.05 ns CLK and data slew,
in every side state in which it decides Q: the values of the other inputs for which that input alone turns Q
(TLSUM: 2 each for A, B and C, 6 for K; TLMAJ3: 2 each; TLDFF: 1). Each state has its own setup_rising and
hold_rising groups under that state's `when`, and the Verilog model a `$setuphold` for each, conditioned on a wire
of that state. OpenSTA does not evaluate the `when` of a timing check without case analysis, so it applies the
greatest in every state. Hold depends on how slowly the amplifier resolves, not on the schematic margin: TLSUM's A
falling needs about twice as long with B = C = K = 0, where 1000 is the slowest pattern that sets the gate, as with
B = C = K = 1 (Results). TLDFF's D is its only input and decides alone, so its constraints carry no `when`. Each
search starts from the state in which Q switches: for setup
the old data is captured in the first cycle and the new data arrives late, and for hold the new data is captured
first, the old data is held at the edge and the new data returns after it. A trial works when Q and QN reach their
new rails, stay past the crossing, and CLK to Q is pushed out by at most 1% against the trial at the safe end of the
bracket. That is the definition of signoff's arcs check, which must find the gate working at the stated value and
disturbed 30% short of it. Each search is one ngspice run. Where the committed Liberty file holds the constraint,
the run takes its reference delays at the safe end of the whole bracket (-400 or 400 ps of data time against CLK),
then tries both ends of a bracket 25 ps either side of the committed value and halves it 4 times, to 3.1 ps, 7
transients in all. Where an end of that bracket does not behave as that end must, because the cell or the
characteriser changed, the search runs again over the whole bracket, both ends and 8 halvings, to the same 3.1 ps. A
new cell or side state has no committed value and runs the whole bracket at once. An end of the whole bracket that
does not behave fails the run. The stated value is the last working point.

The side-state bench (`benches/states.tcl`, signoff's states_NAME) checks both from the other side at each corner.
It runs each constraint in each deciding side state at the stated value plus 5% or 2 ps, by the search's
definition, against a trial with the data 400 ps from the edge, and every pattern's CLK to Q at the four corners
of the CLK-slew and load grid, each after the strongest opposite pattern, against the least delay of any arc of
that output edge there. A state that no group names is taken under the greatest group, as OpenSTA and an
unconditional Verilog check apply it. The rows NAME_constraint_misses and NAME_fast_arc_misses hold both counts at
0; a pattern counts where it is faster by more than 5% or 2 ps.

**Pulse widths.** CLK high and low are stated as tables over CLK slew, at the slews of the delay tables up to CLK's
max_transition of 0.15 ns (0.02, 0.05 and 0.15 ns), as the kit's flip-flops state theirs. OpenSTA then accepts any clock whose
high and low each reach the entry for its slew, so each entry must hold with both phases at their minimum together.
A slower edge leaves less time with the precharge devices fully on, and a short CLK high leaves the sense nodes less
settled for the precharge that follows. With widths found one phase at a time at one slew, TLMAJ3 repeated its last
decision on 32 of 65 captures at 0.15 ns.

Each slew is characterised in three steps.

1. The shortest CLK high comes from the same kind of search as a constraint, on the slowest pattern that sets the
   gate followed by the slowest that clears it, with a long CLK low, seeded in the same way. It runs on a straight
   ramp of that slew and on one 1.5 times as slow, and the greater result is stated.
2. The margin search finds one CLK low for every slew, on the truth-table bench's clock (its 50 ps ramp, 30 ps
   of slew, and a long CLK high). It is the shortest CLK low at which every truth-table row of the gate holds.
3. The walk search then states each slew's CLK high and low together. Both start from the values of steps 1 and 2
   and grow by the same number of 10 ps steps, on straight CLK ramps 1.5 times as slow as the slew. A trial is one
   transient of the walk, in which every ordered pair of input patterns follows once (65 cycles for TLMAJ3, 257
   for TLSUM, 5 for TLDFF), after a lead cycle of the characterisation clock that captures the walk's first
   pattern from the operating point. The inputs change at each CLK fall, and each capture is read after the next
   rising edge, half the sweep's fastest CLK to Q after it, when it is still held. A trial passes when every
   capture is right, and the least passing step is stated. Where the committed file holds the cell, its step is
   tried with the step below it, and where that does not settle it the top (80 steps) must pass and 7 bisection
   steps follow.

No step goes below the values of steps 1 and 2, so every stated CLK low is at least the margin search's value, and
the truth-table bench, which runs its margin trials at the table's CLK low for its own 30 ps slew, sees its rows
hold. We assume that a longer phase never harms: the walk runs both phases at their stated values, and the searches
of steps 1 and 2 each run with the other phase long.

The slower ramp stands for a real clock edge, whose tails are longer than those of a straight ramp with the same 20
to 80% slew. In scratch runs of the bench's deck on 2026-12-21, TLDFF at slow_1p08V_125C repeated a decision
through the kit's sg13g2_buf_2 at a 58 ps edge and 221 ps of CLK low, where a straight ramp of 58 ps worked at 210
ps and one of 80 ps failed at 221 ps. Where a phase is
shorter than the ramp, the two edges meet short of the rail, as two straight ramps would, so each phase keeps its
width at 50%.

CLK's max_transition stops at 0.15 ns, although the delay tables reach 0.4 ns. On a straight ramp of 0.6 ns, 1.5
times 0.4 ns, TLSUM at typ_1p20V_25C decided 0111, 1011 and 1101 wrong after some histories at any width (33 of 257
walk captures, with CLK high 1.2 ns and low 1.05 ns, in scratch runs of the bench's deck), while on 0.4 ns it was
right.

The margin search works in two parts. First the extracted table at zero offset, every pattern after both
histories, is searched on the 10 ps grid: right at 800 ps, 0 ps taken as wrong, and 7 bisection steps, which leave
the edge to one grid step. Each cycle is read 10 ps before the next rising edge, where the bench reads its own
table. A read at the end of CLK high stopped `make lib` on TLDFF, whose QN after D = 0 was still at 0.58 V there
at typ_1p20V_25C, because at sum T - 1 no input finger conducts and SL discharges only through the bridge. Then the
bench's margin rows (errors, margin_T, margin_Tm1 and margin_ratio, with the limits of signoff/ubatl.limits.toml)
are tried at the edge with every pattern. Where a row fails, only the pattern of least ratio in each failing
weight class is searched further, by halving on the 10 ps grid between the last failing step and the corner's
clk_low_ps (or 800 ps, where they fail at clk_low_ps too). The step found is then tried again with every pattern,
and the first step at which every row holds is taken. A partial step starts its schematic search from the margins
of the step before, with 5 trials in place of 8. These searches are the bench's own, with its simulator settings
(doc/truthtable.md), so that the rows read here are the rows the bench reads. Where the committed Liberty file
holds the cell, the search tries every pattern one step below its least CLK low and then at it, and keeps it where
the first fails and the second holds. Otherwise it goes on from what those two trials showed. The rows of TLSUM
hold only well above its zero-offset edge (design review R35), because the table at zero offset does not see the
margin that an incomplete precharge costs. The spec row NAME_clk_low holds the table's CLK low at the bench's slew
at or below the corner's clk_low_ps.

The pulse-width bench (`benches/pulse.tcl`, signoff's pulse_NAME) checks the tables from the other side. At each
corner it runs the walk with CLK high and low both 5% over the stated widths, at each CLK slew of the tables up to
max_transition on straight ramps with 6 fF on Q and QN, and once through the kit's sg13g2_buf_2, fed by a 50 ps ramp, with 2 fF. A
short run first finds the buffered pin's slew and how the buffer moves each width, and the walk then runs at the
widths stated for that slew. The pin's widths move by a few ps with the gate's state, and the bench fails if one
falls under the stated width. Its one figure, errors, counts the wrong captures, and the row NAME_pulse_errors
holds it at 0.

**Leakage** is stated for every state of CLK, the inputs and Q. Each state is its own instance in one operating
point, held by nodesets on SL, SR, the latch and the outputs, and the run fails if Q did not hold. With CLK high
the states include every input pattern with either Q, which are the states after the inputs changed following
the capture, where a floating sense node would show. Power is counted from every source, the inputs' too.
cell_leakage_power is the mean.

**Pin capacitance** is the charge each input takes on its edges over VDD, with CLK low, and CLK's over a capture.

**Internal energy.** The amplifier precharges and decides on every cycle, so a cycle in which Q holds costs more
than half of one in which it toggles. Q carries the toggling cycle with related pin CLK: rise_power is the energy
from VDD and VNW over the cycle in which Q rises, fall_power over the cycle in which it falls, each less the
C VDD^2 of the load it charges and the mean leakage over the cycle. CLK carries the holding cycle, under the
condition `(Q&(F))|(!Q&!(F))` with F the next_state, which is false whenever Q toggles. Its rise_power is the
energy of the holding cycle's CLK high and its fall_power that of its CLK low, as tables over CLK slew. QN has no
internal energy, because OpenSTA adds the pins and would count a toggling cycle twice.

The holding cycle's energy depends on the pattern (TLSUM 37.1 to 44.6 fJ at typ_1p20V_25C and 6 fF), so the pattern
sweep runs every pattern a third cycle and the CLK table gives the mean over every pattern. The grid's slowest
pattern gives the slope over CLK slew: its holding cycle, run once more at the end of each grid transient and
averaged over the loads, is scaled by the sweep's mean over every pattern against its own value.

OpenSTA evaluates a `when` from the static probabilities of the pins, so a power run with propagated activities
takes Q and the next state as independent. With the activities of one toggling or one holding cycle set on Q and
the inputs, `tclsh benches/energy.tcl` compares OpenSTA's report_power of one instance with ngspice runs of the
extracted gate that cycle through every pattern (doc/gates.md, Energy).

### Joint setup and hold

Near its setup limit a late input is only part of the way to its rail, so two late inputs can turn a decision
that neither turns alone. benches/joint.tcl, run by signoff as the benches joint_TLMAJ3 and joint_TLSUM at each
corner, moves two deciding inputs together and searches setup and hold for each data edge in the same way as the
characteriser, at the middle grid point. The pair is the one found by char/sides.tcl: two inputs that must both
rise to change Q, with the least schematic margin (TLMAJ3: B and C from 000 to 011; TLSUM: A and B from 0011 to
1111). The falling edge moves them back. Each search first tries a bracket from the greater of the two inputs'
single values to 50 ps past it, with its reference at the safe end of the whole bracket, and runs the whole bracket
where an end of that one does not behave. The excess is the joint value less the greater of the two inputs' single
values in the corner's Liberty file, and the figure excess_ps is the worst of the four. Its row holds it to the
clock uncertainty that the block's constraints apply. TLDFF has one input, so it has no pair, no joint bench and no
joint row.

## Verilog

`char/verilog.tcl` writes a model for every spec. The function comes from the spec. The specify delays come from
the typical Liberty file that was just written, read back with our own reader, and are the middle entries of the
cell_rise and cell_fall tables (0.15 ns input slew, 12 fF load). Power pins are ports only under
`ifdef USE_POWER_PINS`. A threshold gate's model is a register that takes the weighted sum of its inputs against T at
the rising CLK edge. Its specify block has CLK to Q and QN from the arc with no `when` at the middle grid point
(0.05 ns, 6 fF), `$setuphold` for each input, data edge and side state, conditioned (`&&&`) on a wire such as
`when_B0C0K0 = !B && !C && !K`, and `$width` for CLK high and low. A simulation has no slews, so `$width` takes the
greatest entry of each pulse-width table.

## Results

From `make lib` in this checkout on 2026-12-20, middle grid point (0.15 ns, 12 fF):

| figure | INV_X1 typ_1p20V_25C | INV_X1 slow_1p08V_125C |
|---|---|---|
| cell_rise | 104.3 ps | 134.1 ps |
| cell_fall | 91.2 ps | 118.6 ps |
| rise_transition | 72.2 ps | 91.8 ps |
| fall_transition | 56.9 ps | 69.5 ps |
| rise_power plus fall_power | 4.41 fJ | 3.65 fJ |
| A capacitance | 4.19 fF | 4.05 fF |
| leakage, A low | 44.4 pW | 170.9 pW |
| leakage, A high | 57.1 pW | 503.6 pW |
| TIE leakage | 26.9 pW | 5.6 pW |

The run wrote 14 decks with 50 transients and took 31 to 32 core-seconds over two runs on eight cores. `signoff run signoff/ubatl.toml --only
logic,liberty,arcs -v` then passed every item of INV_X1 and TIE at both corners. The arcs check put each delay and
slew it chose within 0.8% of its own ngspice run (for example cell_fall at typ_1p20V_25C, 0.15 ns and 100 fF: 254.1
ps in the table and 254.3 ps in ngspice), the pin capacitance within 0.1% and the energy within 0.3%.

For the threshold gates, `make lib` on eight cores wrote 122 decks with 1126 transients in 1137.9 core-seconds for
all four cells at both corners, 6 minutes of wall time, with every search seeded from the committed Liberty files.
Since the CLK low rounds run the bench's settled margin options (design review R49), the same 122 decks and 1126
transients took 1474.8 and 1760.0 core-seconds in two runs on 2026-12-21, each sharing the machine with other runs,
and 8 to 9 minutes of wall time. They wrote the same Liberty files, and every stated CLK low held. The first run of
the CLK low rule, seeded with the earlier 200 and 300 ps, took 1733 transients and 1361.3 core-seconds. In `bash
.ci/run` on a clean clone of 3c5dd71, signoff's logic (30 items) and liberty (51) checks passed every item, and arcs
passed 211 of 212, the one left being TLSUM's CLK low at slow_1p08V_125C (design review R45, signoff/pending).

With TLDFF added, `make lib` on 2026-12-21 wrote 160 decks with 1518 transients in 2237.9 core-seconds, 12 minutes of
wall time on eight cores. TLDFF's searches ran over the whole bracket, because the committed files did not hold it
yet, and the other cells' Liberty groups came out byte for byte as committed. `signoff run signoff/ubatl.toml --only
drc,lvs,lef,pex,original,abutment,logic,liberty,arcs,spec,rebuilt -j 6` then passed logic (40 items), liberty (98)
and 270 of 271 arcs items, every one of TLDFF's among them. Its CLK low works at 153.4 ps against the stated 140 ps
and is disturbed at 95.4 ps at typ_1p20V_25C (222.8 and 124.0 ps against 200 ps at slow_1p08V_125C).

With the pulse-width tables, `make lib` on 2026-12-21 wrote 190 decks with 1646 transients in 3496.1 core-seconds,
20 minutes of wall time on eight cores shared with other runs, seeded from the committed files, and wrote them again
byte for byte. The walk searches are 18 of those decks. `signoff run -j 8 signoff/ubatl.toml --only
logic,liberty,arcs,spec,rebuilt` then passed logic (40 items), liberty (98) and 269 of 271 arcs items. signoff tries
each pulse width at 20 ps of CLK slew, and every gate's CLK high and TLMAJ3's and TLDFF's CLK low worked 5% over the
table and were disturbed 30% short of it (for example TLDFF's CLK high at typ_1p20V_25C: 319.6 ps in the table,
works at 335.6 ps, disturbed at 223.7 ps). TLSUM's CLK low at both corners is the item left (signoff/pending): the
margin search's 250 and 370 ps still work at 175 and 259 ps once CLK high is the table's. The pulse-width bench had
no wrong capture at either corner (pulse_NAME_errors 0).

With every deciding side state and the train of every pattern, `make lib` on 2026-12-21 wrote 278 decks with 2526
transients in 4436.4 core-seconds, 21 minutes of wall time on eight cores shared with other runs. The new side
states had no committed value and ran the whole bracket; the states that the Liberty files named before gave the
same values. `signoff run -j 8 signoff/ubatl.toml --only logic,liberty,arcs,spec,rebuilt` then passed logic (40
items), liberty (98) and 383 of 385 arcs items, every new setup, hold and fastest arc among them, and the two left
are TLSUM's CLK low above. The side-state bench counted no miss at either corner, and its own transients of every
pattern at the grid's corners came within 0.03% of the fastest arcs (fast_arc_under_pct at most 0.03).

Some of TLSUM's items at typ_1p20V_25C, as signoff printed them:

| item | Liberty | signoff's ngspice |
|---|---|---|
| CLK to Q rise, no `when`, 150 ps, 60 fF | 495 ps | 435 to 496.1 ps over the side states |
| CLK to Q rise, `A&B&C&!K`, 50 ps, 2 fF | 230.6 ps | 231.7 ps |
| CLK to QN fall, `A&B&C&!K`, 50 ps, 2 fF | 158 ps | 158.9 ps |
| setup of K rising, `!A&B&C` | 53.13 ps | works at 66.87 ps, disturbed at 7.298 ps |
| hold of A falling, `!B&!C&!K` | 203.1 ps | works at 216.9 ps, disturbed at 142.2 ps |
| hold of A falling, `B&C&K` | 100 ps | works at 113.7 ps, disturbed at 54.17 ps |
| CLK to QN rise, `!A&!B&!C&K`, 20 ps, 6 fF | 248.3 ps | 249.9 ps |
| CLK low, 20 ps slew | 250 ps | works at 175 ps |
| CLK energy, holding cycle, 20 ps | 41.54 fJ | 40.28 fJ |
| CLK high, 20 ps slew | 318.9 ps | works at 334.8 ps, disturbed at 223.2 ps |

The tables of every pattern, arc, constraint and pulse width are in doc/timing.md.

TIE's leakage is the one figure of INV_X1 and TIE that signoff does not simulate again, because TIE has no arc. tests/char.test
(char-7.1) checks it against a second simulation, a 20 ns transient from the held state averaged over its last
10 ns: 26.93 pW against 26.92 pW in the typical Liberty.

TIE's leakage falls from typ to slow although the temperature rises. Both of its transistors are on with no voltage
across their channels, so what remains is mostly gate tunnelling, which depends on the gate voltage far more than on
temperature, and the slow corner runs at 1.08 V. We have not separated the parts further.
