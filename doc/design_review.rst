Design review
=============

These are the findings of the design review of the first plan (R1 to R10), of the later bank-bridge change
(R11 to R13), of a second review of the plan (R14 to R16) and of the review of the characterisation and budget
change that followed it (R17 to R21). Each has its failing case, the fix made to the plan,
and the test or run that covers it. Where that test does not exist yet the row says open and names the part that
will cover it. The second review worked by reading only, so for R14 to R16 we ran the shortest schematic
simulation that shows each case, with ``tclsh benches/review.tcl`` at tt, 1.2 V and 25 C.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - TLMAJ3 with A=1, B=C=0 (sum T - 1, Q = 0): lowering the 1s helps the decision and raising the 0s does nothing
       below Vth, so a threshold bank one finger short would still read about 1 V of margin.
     - high
     - Only the inputs at 1 move, against the correct output, above VDD if need be. A pattern wrong at zero offset
       has margin 0. No turn-over within 0 to VDD/2 reports the edge and says so.
     - benches/truthtable.tcl moves only the inputs at 1 (tests/truth.test, truth-1.3), gives 0 to a pattern wrong
       at zero offset and reports the edge (truth-2.2, 2.3, 5.1). With its threshold bank one finger short, TLMAJ3's
       T - 1 margin falls under 10 mV (truth-6.1). The square-law estimate for TLMAJ3 at typ_1p20V_25C, 107 mV
       against 187 mV simulated, misses the factor of 1.5 and is a listed miss (truth-7.1): the banks work in
       triode, and the triode estimate, 200 mV, is within it (truth-7.2).
   * - R2
     - A fixed margin floor that passes a healthy TLSUM (0.050 Vov) also passes TLMAJ3 with one finger at half width
       (0.074 Vov).
     - high
     - margin_ratio, the least extracted-to-schematic margin ratio at sum = T and T - 1, with a limit of 0.8. The
       20 mV floor stays, provisional until the mismatch study.
     - The [[fault]] entries half_width_finger_lvs and half_width_finger_ratio, both caught in ``make test``: the
       ratio came to 0.7237 at typ_1p20V_25C and 0.6898 at slow_1p08V_125C against the 0.8 limit
       (Truth-table bench, Planted faults).
   * - R3
     - Vlow as the lowest passing supply plus 50 mV puts the slow corner at 0.9 Vlow below any supply seen to pass.
     - high
     - Vlow is the lowest supply whose slow corner meets every margin row with one step to spare.
     - open: the supply study's CSV and the supply-check bench at Vlow and one step below; the supply rows are
       written and pending.
   * - R4
     - OpenROAD's tapcell places a checkerboard, so the VNW stripes of neighbouring rows never meet.
     - high
     - Our own Tcl places TAP at the same x in every row; cells are SYMMETRY X Y.
     - open: the test on the placed block database and signoff's routed check. SYMMETRY X Y is in every LEF now,
       and TAP's stripe runs the full row height on a Metal2 track.
   * - R5
     - NOR2 as ``inputs {A -1 B -1} threshold 0`` needs -1 threshold fingers, and neither bank conducts at A = B = 0.
     - medium
     - A negative constant 2T - 1 becomes 1 - 2T VDD-gated fingers in the input bank.
     - Spec reading accepts the NOR2 and A OR NOT B cases in tests/cases/spec/accepted, and tests/sizing.test checks
       that their device lists put the constant fingers in the input bank. Open: their simulated truth tables. The
       bench is built, but neither gate has a spec in specs/ or a layout.
   * - R6
     - Stage budgets of 57 of 60 minutes on eight cores come to about 200 minutes on two.
     - high
     - Simulation budgeted in core-minutes, a fault rebuilds only its cell, searches run inside one ngspice process.
     - ``make bench-ci`` runs every stage of ``make test`` on two cores (doc/bench-ci.md). With the cells built so far
       it took 7.4 minutes. Open until every cell and corner is in: the run grows with them, and R16 and R18 hold
       the figure that decides the fit.
   * - R7
     - Full constraint tables with bisection need about 27,000 ngspice runs.
     - high
     - 2 by 2 constraint tables under one stated side state, seeded searches with a fixed step count, one ngspice
       process per search, 5 by 5 delay tables with two edges and two outputs per transient.
     - The characteriser measures both edges of the output per transient, one input-slew row per deck, and counts
       its transients (50 for INV_X1 at two corners, doc/bench-ci.md). signoff's arcs check passes INV_X1's 5 by 5
       tables. Open: the threshold gates' tables and constraint searches, with their sequential Liberty.
   * - R8
     - The supply sweep alone is about 68,000 runs, 72 minutes on eight cores.
     - high
     - The sweep is an offline study with a committed CSV and plot; the bias is swept only on delay and leakage.
     - open: the supply-check bench in signoff.
   * - R9
     - The block had no output for TLW211 and TLMAJ5, so a wrong instance of either would pass Icarus.
     - low
     - Side outputs F211 and F5, computed by the behavioural model too.
     - open: the block's Icarus test with a planted swap at a TLMAJ5 input.
   * - R10
     - Two xor2 cells give 1 for A=1, B=C=0, K=1, where TLSUM gives 0.
     - low
     - Each gate's exact truth table is mapped onto sg13g2_stdcell cells with Yosys and ABC.
     - open: the kit comparison report.
   * - R11
     - The bridge was said to trade static current against margin; it cuts hold-phase leakage and costs compared
       current, CLK to Q and T - 1 margin when wide.
     - low
     - The plan states those costs, starts the bridge at 0.3/0.13 um and sizes it from a sweep at the slow
       reduced-supply corner.
     - Truth-table margins at typ_1p20V_25C and slow_1p08V_125C are measured (Truth-table bench, Results). Open: the
       reduced-supply corners, which wait for the supply study, and the leakage states with CLK high and the inputs
       changed.
   * - R12
     - With the bridge, the DC current margin at the bank sources rises as the compared current falls.
     - medium
     - The DC current margin is no figure of ours; only the offset margin and margin_ratio are reported.
     - The specification's truth-table rows name errors, margin_T_mV, margin_Tm1_mV and margin_ratio only.
   * - R13
     - The half-width evidence came from halving both fingers of one unit, an exact tie, and a trial's result
       depends on the previous cycle.
     - medium
     - One finger at half width is the fault, and every margin trial follows a cycle with the opposite result at the
       shortest CLK-low time.
     - The half-width [[fault]] patch narrows one finger of A, and the table runs every pattern after both previous
       results (tests/truth.test, truth-1.4). Every margin trial follows a cycle with the opposite result, at a CLK low
       1.2 to 1.29 times the shortest one that the schematic table passes (Truth-table bench, Clocks).
   * - R14
     - TLSUM's CLK to Q depends on the input pattern, so a table measured under A = B = C = 1, K = 0 understates
       the slowest pattern. ``tclsh benches/review.tcl 1`` ran each of the 16 patterns after a cycle with the
       opposite result. Q took 168.8 ps (0011) to 385.3 ps (0000), and the easy pattern 1110 took 250.7 ps. That is
       81.5 ps under the slowest Q rise (1111, 332.2 ps) and 134.6 ps under the slowest Q of either edge, where the
       review had estimated 184 to 375 ps and up to about 190 ps.
     - high
     - Each output edge gets two arcs. The arc with no ``when`` holds the slowest pattern, and a second arc whose
       ``when`` is the full minterm of the fastest pattern holds that pattern alone.
     - Still open. The case holds, and the fix is in the plan, but the characteriser is not built yet. It will be
       covered by signoff's arcs check on both arcs and the pattern sweep in each datasheet.
   * - R15
     - Setup searched with one late input is shorter than with two late inputs together.
       ``tclsh benches/review.tcl 2`` bisected TLMAJ3 from 000 to 011 in 10 steps over -300 to 300 ps (0.59 ps
       resolution). B alone, with C early, had a setup of -4.69 ps, and B and C together 5.86 ps, an excess of
       10.55 ps. A second simulation confirmed the joint value, because both inputs captured at 5.86 ps and did not
       at 4.10 ps (30% short).
     - high
     - A joint setup bench at the middle grid point, whose excess over the single-input value is stated in the
       datasheet and applied as clock uncertainty in the block's constraints.
     - Still open. The case holds, and the joint bench belongs to the characteriser, which is not built yet. Note
       that a 30% check of a setup this close to zero lies only 1.76 ps short, and the bench refuses one closer
       than two resolutions.
   * - R16
     - The plan allowed 110 minutes on two cores against a limit of 60. ``tclsh benches/review.tcl 3`` timed five
       runs of one two-cycle TLMAJ3 schematic transient with one thread and a 10 ps step. They took 0.57 to 1.02
       core-seconds (median 0.94), of which ngspice's analysis was 0.35 to 0.62 s and the rest was loading. The
       spread between runs is large, and an earlier run of the same case gave 0.54 to 0.86 (median 0.59). Every run
       was over the 0.45 core-seconds per transient that the plan requires, and 8,000 transients at the median
       come to 125 core-minutes against 60. The extracted netlist will be slower.
     - high
     - 60 minutes on two cores is the only limit, and each budget line is its transient count times the measured
       time per transient. Fixed in the plan.
     - ``make bench-ci`` times one two-cycle transient of the extracted TLMAJ3 on one core, with the truth-table
       bench's 10 ps step: 0.36 core-seconds for the transient and 0.86 with the models loaded (doc/bench-ci.md).
       An earlier run, with other jobs on the machine, gave 0.60 and 1.11. In the same two-core run the truth-table
       bench spent 0.47 to 0.64 core-seconds a transient, loading included, so the 0.45 of the plan is not shown to
       hold and the cost stays open (review:r16_transient_time in signoff/pending). The plan's cuts are not made
       yet.
   * - R17
     - TLSUM's 184 and 375 ps patterns under one ``when`` class. signoff compares an arc with the slowest state its
       ``when`` allows, so a table holding the fastest is 51% out, and one holding the class's slowest leaves hold
       analysis up to 190 ps optimistic.
     - high
     - Two arcs per output edge. The arc with no ``when`` holds the slowest pattern, and an arc whose ``when`` is the
       full minterm of the fastest pattern holds that pattern alone.
     - open: the threshold gates' sequential Liberty, judged by signoff's arcs check, and the pattern sweep in each
       datasheet.
   * - R18
     - About 15,200 transients against 40 core-minutes allow 0.16 core-seconds each, where one flip-flop transient
       took 0.5 to 1.6.
     - high
     - Budgets counts transients line by line (about 8,000), and each line's budget is its count times the time
       ``make bench-ci`` measures on the extracted TLMAJ3.
     - ``make bench-ci`` measures it. At 0.36 core-seconds the 8,024 transients of the plan come to 48
       core-minutes, and at the truth-table bench's 0.47 to 0.64 to 63 to 86 core-minutes, against 60. Open with
       R16.
   * - R19
     - Margins hold down to 0.70 V, so Vlow is 0.85 V and the slow corner 0.765 V. A check at Vlow and Vlow - 50 mV
       never reaches either.
     - medium
     - The supply check runs at 0.9 Vlow and one 50 mV step below, ss at both temperatures.
     - open: the supply-check bench's rows, which are written and pending.
   * - R20
     - A joint bench that moved B and C one after the other would report no excess, and the block had no period and
       no timing run to carry it.
     - medium
     - A limit row per gate and corner for the excess, a second simulation at one point, and the block's own timing
       run with the excess as clock uncertainty.
     - open: the joint bench, with the sequential Liberty, and the block's timing rows.
   * - R21
     - A stage that keeps one core busy for 10 CPU-minutes was projected at 5 minutes on two cores, and OpenROAD's
       minutes were measured with a thread on every core.
     - medium
     - ``make bench-ci`` runs the whole CI on two cores and records the wall time.
     - ``make bench-ci`` runs each stage of ``make test`` under ``taskset`` on two CPUs and records its wall and CPU
       time (doc/bench-ci.md). The apt-get step is not timed, and the block's flow is not built yet.
