# Block

## Design

ubatl_block is a clocked four-bit carry and sum unit. It takes a new operand pair and carry-in at every rising edge
of CLK and gives the four sum bits and the carry-out four cycles later. The carry ripples up one bit per edge. The
TLMAJ3 of bit i forms the carry out of that bit from A[i], B[i] and the carry below it, and one edge later the TLSUM
of bit i takes the same three values with that carry on K, because A + B + C - 2 maj(A, B, C) is their parity.
TLDFF skew registers hold each operand bit back until its carry arrives and hold each sum bit until the last one is
formed, so every output changes at the same edge. Each output port is driven by an INV_X1 from the QN of the last
register of its bit.

The netlist (block/ubatl_block.v) is structural Verilog of our cells with no supply ports. The flow connects VDD,
VSS and VNW globally. TIE is not used, because the block has no constant input today.

## Ports

| port | width | direction | meaning |
|---|---|---|---|
| CLK | 1 | in | clock, rising edge |
| A, B | 4 | in | operands |
| CI | 1 | in | carry in |
| S | 4 | out | sum, four cycles after the edge that takes the operands |
| CO | 1 | out | carry out, at the same edge as S |

## Latency and flags

The operands and CI are taken at rising edge n, and S and CO change just after edge n+4, so the latency is four
cycles and a new result comes out every cycle. Below, a name followed by dk stands for the value taken k edges
earlier (A1 d2 is A[1] two edges late). C1 to C4 are the carries out of bits 0 to 3, and C4 is CO.

| stage | edge | formed |
|---|---|---|
| 0 | n | C1 by maj1 from A0, B0 and CI. The operands and CI enter their skew chains. |
| 1 | n+1 | S0 by sum0 from A0 d1, B0 d1, CI d1 and K = C1. C2 by maj2 from A1 d1, B1 d1 and C1. |
| 2 | n+2 | S1 by sum1 from A1 d2, B1 d2, C1 d1 and K = C2. C3 by maj3 from A2 d2, B2 d2 and C2. |
| 3 | n+3 | S2 by sum2 from A2 d3, B2 d3, C2 d1 and K = C3. C4 by maj4 from A3 d3, B3 d3 and C3. |
| 4 | n+4 | S3 by sum3 from A3 d4, B3 d4, C3 d1 and K = C4. CO is C4 d1. S0, S1 and S2 leave their chains. |

Each of A[i] and B[i] is one chain of i + 1 registers, and the MAJ of bit i taps it after i registers. S0 passes
three more registers, S1 two and S2 one.

| cell | instances | names | role |
|---|---|---|---|
| TLMAJ3 | 4 | maj1 to maj4 | carries C1 to C4 |
| TLSUM | 4 | sum0 to sum3 | sum bits |
| TLDFF | 31 | a0_d1 to b3_d4, ci_d1, c1_d1 to c4_d1, s0_d1 to s2_d1 | 20 on the operands, 1 on CI, 3 on the carries into the sums, 6 on the sums, 1 on CO |
| INV_X1 | 5 | out_s0 to out_s3, out_co | output drivers |

A register is named for the value it carries and its delay, and its output net likewise without the d (a2_d3
drives a2_3). Unused outputs are left unconnected. The last register of each bit drives its output inverter from
QN and leaves Q open.

The side flags F211 and F5 are not in the block yet. They are added with TLW211 and TLMAJ5, and until those cells
are built they stand in signoff/pending.

## Testbench

block/testbench.v runs the netlist with the cells' Verilog models beside block/reference.v, a behavioural model with
the same ports that registers A + B + CI through five stages, so its outputs change at edge n+4 too. The testbench
applies one operand pair per cycle: first all 512 values of {A, B, CI} in counting order (CI is the lowest bit),
then 2000 pairs from `$random` with seed 1, 2512 cycles in all. The clock period is 2 ns. The operands change at the
falling edge, and the outputs are read at the falling edge four cycles after the edge that took them. On every cycle
S and CO of the netlist are compared with the reference, and the reference with the sum that the testbench forms
itself. Each mismatch is printed with its cycle, the operands and the three results, and the run ends with a summary
line. The testbench stops with `$fatal` on a mismatch or when it has compared any other number of cycles.

`tclsh block/sim.tcl` compiles the testbench, the reference, the netlist and the models of the cells that the
netlist instantiates with `iverilog -g2012 -gspecify`, without USE_POWER_PINS, and runs it with vvp:

    tclsh block/sim.tcl [-out build/block_sim] [-models {build/verilog verilog}] [-netlist block/ubatl_block.v]

Each cell's model is taken from the first folder in -models that holds it. The script prints the model folders, up
to ten mismatch lines and the summary line. It exits 0 on a pass, 1 on a mismatch or a timing-violation line, and 2
when the run can't be judged: a missing tool, file or model, any compiler output apart from the note below, or a
simulation log that lacks its summary line, holds a line the testbench never prints, or disagrees with itself.

Icarus 13 does not run the models' timing checks (`$setuphold`, `$width`). It warns once per check and skips it, and
the script counts these warnings. The path delays do apply, and the half period between operand changes and the
edges keeps every block input clear of its setup and hold window. In the models CLK to Q and QN lie between 0.21
and 0.47 ns, the inverter adds 0.10 ns, and the longest holds are TLSUM's 0.203 ns for a falling A, B or C with
the other three low and TLDFF's 0.197 ns for a falling D. Note that this leaves the carry registers (c1_d1 to
c4_d1) only 27 ps of hold margin, because a falling carry reaches them 0.224 ns after the edge, and the testbench
has no clock skew. That margin is judged by the block's timing run.

tests/block.test runs the netlist, and copies of it with planted bugs from tests/cases/block/: K and A of sum2
swapped, the third skew register of S0 left out, and a misspelt net, which `default_nettype none` makes a compile
error. tests/faults/tlsum_k_a_block.patch swaps K and A of sum1 for signoff's fault check.

Our run on the working tree over 9e81e04, with the models that char/verilog.tcl wrote to build/verilog (one
`$setuphold` for each input, data edge and side state), gave:

    $ make block-sim
    block: models INV_X1, TLDFF, TLMAJ3, TLSUM from /work/main/build/verilog
    block: Icarus skips the models' 44 timing checks
    block: 2512 cycles compared, 0 mismatches

## Flow

The block is placed and routed by OpenROAD-flow-scripts. `make block-flow` assembles a platform folder under
build/block/platform from the kit's tech LEF, our site LEF, the cells' LEF and GDS, the typ_1p20V_25C Liberty and
the files in block/platform, and runs the flow's own stages on it. The design configuration is
block/flow/config.mk. The flow takes the platform name ihp-sg13g2 only so that it finds the kit's GDS layer map,
while every file of the platform is ours or the kit's.

| stage | what runs |
|---|---|
| synthesis | none: SYNTH_NETLIST_FILES copies block/ubatl_block.v, and no tie, buffer or resizing step touches it |
| floorplan | die 135.36 x 80.64 um, core 116.16 x 60.48 um from (9.60, 10.08), twelve rows of ubatl_site; tracks at 0.48 um in x and 0.42 um in y, offset 0, on Metal1 to Metal5 (block/platform/make_tracks.tcl) |
| taps | block/platform/tapcell.tcl calls taps::place (block/taps.tcl): TAP in every row at the same x, every tap_pitch_sites (80 sites, 38.4 um) of the template from the core's left edge, with the last column flush with the right edge |
| power | block/platform/pdn.tcl: Metal1 rails, a ring of VDD, VSS and VNW on Metal3 and Metal4 with block pins, VDD and VSS straps on Metal4 midway between TAP columns, and a VNW stripe on Metal2 over each TAP column out to the VNW ring |
| placement | global placement without timing-driven mode, then detailed placement |
| resizing, clock tree | skipped: both stop with RSZ-0022 in a library with no buffer, so the Makefile copies the previous result forward |
| routing | Metal2 to Metal5; the CLK net three times as wide (block/platform/route.tcl), because it has no tree yet |
| fill | filler_placement with FILL_1, FILL_2, DECAP_4 and DECAP_8 (FILL_CELLS) |
| finish | OpenRCX parasitics (6_final.spef), KLayout GDS (6_final.gds) |

The TAP column pitch keeps every point of a row within LU.a and LU.b (20 um) of a TAP in its own row, and
synth/template.tcl checks it against the rule. Because the columns stand at the same x in every row, each column's
TAP stripes join into one VNW rail from the bottom row to the top, and the VNW stripe of the power grid lies on that
rail. The core width is three pitches and one TAP, so the columns fall at 0, 38.4, 76.8 and 115.2 um.
`make block-taps` reads the placed and the routed database and fails if a row lacks a TAP at a column or has one
off the columns, or if a row starts at another x.

## Timing

The block is clocked at the period and duty cycle of block/clock.tcl, which also holds the port budget. The
operands are expected from gates on the same clock, so they change between 0.30 and 0.45 ns after the edge, and a
downstream gate needs the outputs 0.20 ns before the next edge.

| item | value |
|---|---|
| clock period | 1.5 ns |
| duty cycle | 50 %, so CLK is high for 0.75 ns and low for 0.75 ns at the port |
| clock uncertainty | 50 ps, the largest joint setup and hold excess that signoff/ubatl.limits.toml allows |
| input delay | 0.30 ns (hold) to 0.45 ns (setup), 0.05 ns transition |
| output delay | 0.20 ns, 5 fF load |

The gates state CLK high and low as tables over CLK slew up to a CLK max_transition of 0.15 ns
(doc/characterisation.md, Pulse widths). Over that range TLDFF needs CLK high for 567 to 682 ps at the slow corner,
and TLSUM needs it low for 370 to 390 ps, which a 50 % duty cycle at 1.5 ns covers.

`tclsh block/timing.tcl -corner NAME` reads the routed netlist, its SPEF and the corner's Liberty into OpenSTA
with a propagated clock, and prints the least setup, hold and minimum pulse width slack over every endpoint and
clock pin. A cell without Liberty, parasitics that name a missing pin, a missing report section or a line it cannot
read stop it with an error. The slack rows in signoff/ubatl.limits.toml (block_setup_slack, block_hold_slack,
block_pulse_slack) have a limit of zero. signoff runs the script as the block_timing bench, but its spec check
refuses the figures of a command that never reads the cell netlist it hands over, so those rows stand in
signoff/pending with a 'tool:' reason. `make block-timing` (`tclsh block/timing.tcl check`, in `make test`) judges
the rows in its place at every corner of signoff/corners.toml. It fails on a miss unless signoff/pending holds the
row with a reason of our own, and it also fails on such a row once the figure is met.

Results of `make block-timing` on the working tree over 9e81e04, with the Liberty files of every side state and
every fastest pattern:

| corner | setup slack | hold slack | pulse width slack |
|---|---|---|---|
| typ_1p20V_25C | 521.2 ps at S[1] | -135.8 ps at s0_d1/D | -53.3 ps at s0_d3/CLK (high) |
| slow_1p08V_125C | 174.4 ps at S[1] | -132.1 ps at s0_d1/D | -175.6 ps at s0_d3/CLK (high) |

CLK high is missed at both corners, and the row stands in signoff/pending. The CLK net has no tree, so its pins see
slews from 0.085 to 0.39 ns (OpenSTA's `report_check_types -max_slew` on the routed block), over the gates' CLK
max_transition of 0.15 ns, and OpenSTA extends the pulse-width tables to those slews. s0_d3 then needs 803 ps of CLK
high at typ_1p20V_25C against the 750 ps that the clock gives. The clock tree of INV_X4 and BUF_X2 is the fix.

Hold is missed at both corners, and the row stands in signoff/pending. Two causes add up. The CLK net is driven
straight from its port into about 1 pF of CLK pins, so the clock reaches two registers of one path 117 ps apart
(25 ps at b3_d3 and 142 ps at b3_d4 after the edge at typ_1p20V_25C, report_clock_skew). With an ideal clock
(`tclsh block/timing.tcl -corner NAME -ideal`) the hold of the sum registers is still short by 97.9 ps at
typ_1p20V_25C and 115.7 ps at slow_1p08V_125C. TLDFF needs a falling D held for 197 ps (316 ps at slow), and a
falling Q of TLSUM reaches s1_d1/D 149 ps after an ideal edge at typ_1p20V_25C. The clock tree waits for INV_X4 and BUF_X2, and the paths from TLSUM and TLMAJ3 into TLDFF need a
delay that a buffer can give.

## Results

`make block` on the working tree over 353483a:

| figure | value |
|---|---|
| logic instances | 44: 4 TLMAJ3, 4 TLSUM, 31 TLDFF, 5 INV_X1 |
| TAP | 48, in 4 columns of 12 rows |
| fill and decap | 226: 19 FILL_1, 37 FILL_2, 36 DECAP_4, 134 DECAP_8 |
| cell area | 3626 um2 of logic, 3859 um2 with TAP, in a 7025 um2 core (55 %) |
| wire length | 1236 um |
| router violations | 0 |
| latency | 4 cycles |
| Icarus | 2512 cycles compared, 0 mismatches |
| TAP columns | every row on the columns, placed and routed |

signoff's routed check reads build/block/results/ihp-sg13g2/ubatl_block/base/6_final.odb and 6_final.gds. It
runs the kit's DRC on the routed GDS and compares each transistor's body with its net in LVS. TIE is the one row cell
with devices that the block does not hold, so `uses/TIE` stands in signoff/pending. FILL_4 and FILL_8 have no
devices and are not needed.

On two cores (`taskset -c 0,1`, `make CORES=2 block` then `make CORES=2 block-timing`), the block took 2.6 minutes
and 4.1 core-minutes, of which the flow is most. `make bench-ci` times the same commands as its block stage; it was
not rerun for this figure.

## Pin access

`make pinaccess-block` runs the pin-access check on the routed database, once per row orientation, with a net of
its own on each open QN. Every pin of the block's cells has two or more on-grid points:

| pin | points | Metal2 tracks |
|---|---|---|
| INV_X1/A | 3 | 1 |
| INV_X1/Y | 9 | 1 |
| TLDFF/CLK | 22 | 18 |
| TLDFF/D | 8 | 4 |
| TLDFF/Q | 18 | 2 |
| TLDFF/QN | 4 | 1 |
| TLMAJ3/A | 6 | 3 |
| TLMAJ3/B | 4 | 2 |
| TLMAJ3/C | 4 | 2 |
| TLMAJ3/CLK | 22 | 20 |
| TLMAJ3/Q | 9 | 1 |
| TLMAJ3/QN | 4 | 1 |
| TLSUM/A | 6 | 3 |
| TLSUM/B | 4 | 2 |
| TLSUM/C | 4 | 2 |
| TLSUM/CLK | 22 | 20 |
| TLSUM/K | 10 | 5 |
| TLSUM/Q | 9 | 1 |
| TLSUM/QN | 4 | 1 |

TLDFF's pins show twice the points here that the library's run gives them (CLK 22 against 11, D 8 against 4, Q 18
against 9). In the routed block OpenROAD offers points on a second stretch of each pin (CLK from x 11.52 to
13.92 um in the cell as well as 3.36 to 7.20 um) that it does not offer on the lone instance. We have not found why.

For users of the stock flow, `make pinaccess-stock` (in `make test`, as a figure) counts the library's cells on the
installed ihp-sg13g2 platform's tracks, Metal1 at 0.48 um and Metal2 at 0.42 um, the reverse of the tech LEF's. There
9 of 21 pins are under two points (design review R27):

| pin | ours | stock |
|---|---|---|
| INV_X1/A | 3 | 0 |
| INV_X1/Y | 9 | 0 |
| TIE/HI | 7 | 0 |
| TIE/LO | 4 | 5 |
| TLDFF/CLK | 22 | 1 |
| TLDFF/D | 8 | 3 |
| TLDFF/Q | 18 | 7 |
| TLDFF/QN | 4 | 0 |
| TLMAJ3/A | 6 | 2 |
| TLMAJ3/B | 4 | 2 |
| TLMAJ3/C | 4 | 3 |
| TLMAJ3/CLK | 22 | 1 |
| TLMAJ3/Q | 9 | 0 |
| TLMAJ3/QN | 4 | 4 |
| TLSUM/A | 6 | 2 |
| TLSUM/B | 4 | 2 |
| TLSUM/C | 4 | 3 |
| TLSUM/CLK | 22 | 1 |
| TLSUM/K | 10 | 6 |
| TLSUM/Q | 9 | 0 |
| TLSUM/QN | 4 | 4 |

## Tests

| file | cases |
|---|---|
| tests/block.test | the netlist in Icarus; planted K and A swap, missing skew register and misspelt net; the verdict on clean, failing, cut and garbled logs |
| tests/taps.test | the column rule at and one site past a whole pitch; the template's pitch, missing and garbled; a row missing a TAP, a TAP one site off, a row at another x, a stray TAP, a cut or garbled dump; taps::place in OpenROAD, and a planted stagger of the flipped rows' first TAP (tests/cases/taps/staggered.patch), which the check must catch |
| tests/timing.test | the least slack of two unequal endpoints in both orders, for setup and pulse width; a report with no paths, empty, cut or garbled, a slack against its mark; OpenSTA on one TLMAJ3 against a hand calculation from its Liberty (setup, hold and pulse width within 2 ps: 1460.6, 109.4 and 689.1 ps, the last at the 0.05 ns CLK slew of the width table); a period 2 ps short of the critical path fails and 2 ps over passes; CLK low 10 ps under TLMAJ3's minimum fails and 10 ps over passes; a cell with no Liberty and a missing SPEF fail; the rows at 0 and -0.1 ps at either corner, open, stale and 'tool:' rows of the pending list, a missing figure or row |

The fault tlsum_k_a_block in signoff/ubatl.toml applies tests/faults/tlsum_k_a_block.patch, which swaps K and A of
sum1, and runs `make block-sim`, which must fail and print its mismatch lines.
