Design review
=============

These are the findings of the design review of the first plan (R1 to R10), of the later bank-bridge change
(R11 to R13), of a second review of the plan (R14 to R16), of the review of the characterisation and budget change
that followed it (R17 to R21), of the review after the truth-table bench and characteriser landed (R22 to R27) and
of the review of the change that answered it (R28 to R32), of what the generality set and the gate study found
once they ran (R33, R34), of what the sequential characterisation found (R35), and of the review after the
sequential Liberty and the generality set landed and of its fix (R36, R41 to R45, R47), and of what specs that
no project file names found in the truth-table bench and the fault list (R37, R38, R46), and of what the pin-access
check met in OpenROAD (R48), of a trial placement of our cells with OpenROAD (R39), and of the review of main at 949ce42 that ran the bench's decks on other simulator
settings and read the 'tool:' row of the pending list (R49, R50), and of the pulse-width bench's first run (R55) and of the side-state bench's (R56). Each has its failing case, the fix made to the
plan, and
the test or run that covers it. Where that test does not exist yet the row says open and names the part that will
cover it. The second review worked by reading only, so for R14 to R16 we ran the shortest schematic simulation that
shows each case, with ``tclsh studies/review.tcl`` at typ_1p20V_25C.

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
     - benches/truthtable.tcl moves the inputs against the correct output, now every input after R24 (tests/truth.test,
       truth-1.3), gives 0 to a pattern wrong at zero offset (truth-2.3) and reports the edge (truth-2.2, 5.1). With
       its threshold bank one finger short, TLMAJ3's T - 1 margin falls under 10 mV (truth-6.1). The square-law
       estimate for TLMAJ3 at typ_1p20V_25C, 107 mV, is within the factor of 1.5 of the 152.0 mV simulated since
       the sense PMOS sizing (truth-7.1, a listed miss at 167.5 mV before it). The banks work in triode, and the
       triode estimate, 200 mV, is within it too (truth-7.2).
   * - R2
     - A fixed margin floor that passes a healthy TLSUM (0.050 Vov) also passes TLMAJ3 with one finger at half width
       (0.074 Vov).
     - high
     - margin_ratio, the least extracted-to-schematic margin ratio at sum = T and T - 1, with a limit of 0.8. The
       20 mV floor stays, provisional until the mismatch study.
     - The [[fault]] entries half_width_finger_TLMAJ3_lvs and half_width_finger_TLMAJ3_ratio, both caught by ``signoff run``. The
       ratio came to 0.8533 at typ_1p20V_25C and 0.7676 at slow_1p08V_125C against the 0.8 limit, so only the slow
       corner catches it since the sense PMOS sizing (R34; Truth-table bench, Planted faults).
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
     - ``make block-taps`` on the placed and the routed block: every row has a TAP at each of the four columns
       and none elsewhere, and tests/taps.test plants a staggered column that the check catches. signoff's routed
       check compares every transistor's body with its net on the routed block. SYMMETRY X Y is in every LEF.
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
     - ``make bench-ci`` runs every stage of ``make test`` on two cores (doc/bench-ci.md). With the cells built so far,
       the threshold gates' sequential characterisation and the generality set it took 24.2 minutes at 78e7f0e, of
       which the characteriser took 9.2 minutes (850 transients, 15.8 core-minutes) and signoff 8.8 minutes. Open
       until every cell and corner is in, because the run grows with them.
   * - R7
     - Full constraint tables with bisection need about 27,000 ngspice runs.
     - high
     - 2 by 2 constraint tables under one stated side state, seeded searches with a fixed step count, one ngspice
       process per search, 5 by 5 delay tables with two edges and two outputs per transient.
     - The characteriser measures both edges of both outputs per transient, one CLK-slew row per deck, and counts
       its transients: 850 for INV_X1, TIE, TLMAJ3 and TLSUM at two corners, 912 core-seconds in ``make lib``.
       Setup and hold are scalar under the side state of char/sides.txt, each search one ngspice run of 10
       transients. signoff's arcs check passes all 208 items, the 4 by 4 tables and every constraint and pulse
       width of both threshold gates among them (doc/characterisation.md).
   * - R8
     - The supply sweep alone is about 68,000 runs, 72 minutes on eight cores.
     - high
     - The sweep is an offline study with a committed CSV and plot; the bias is swept only on delay and leakage.
     - open: the supply-check bench in signoff.
   * - R9
     - The block had no output for TLW211 and TLMAJ5, so a wrong instance of either would pass Icarus.
     - low
     - Side outputs F211 and F5, computed by the behavioural model too.
     - Open: F211 and F5 wait for TLW211 and TLMAJ5 (block:F211 and block:F5 in signoff/pending), and with them
       the unit test that swaps two inputs of the TLMAJ5 instance. The block's Icarus test already fails on a K and
       A swap of a TLSUM (tests/block.test, and the fault tlsum_k_a_block).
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
       results (tests/truth.test, truth-1.4). Every margin trial now runs three cycles, so the pattern decides after
       both previous results (R23), at the corner's clk_low_ps.
   * - R14
     - TLSUM's CLK to Q depends on the input pattern, so a table measured under A = B = C = 1, K = 0 understates
       the slowest pattern. ``tclsh studies/review.tcl 1`` ran each of the 16 patterns after a cycle with the
       opposite result. Q took 168.8 ps (0011) to 385.3 ps (0000), and the easy pattern 1110 took 250.7 ps. That is
       81.5 ps under the slowest Q rise (1111, 332.2 ps) and 134.6 ps under the slowest Q of either edge, where the
       review had estimated 184 to 375 ps and up to about 190 ps.
     - high
     - Each output edge gets two arcs. The arc with no ``when`` holds the slowest pattern, and a second arc whose
       ``when`` is the full minterm of the fastest pattern holds that pattern alone.
     - signoff's arcs check on both arcs of each output edge of TLMAJ3 and TLSUM at both corners, and the pattern
       sweep in doc/timing.md. In the extracted TLSUM at typ_1p20V_25C, Q falls in 177.3 ps (0011) to 392.4 ps
       (0000) and rises in 243.1 ps (1110) to 325.7 ps (0010); at slow_1p08V_125C Q falls in 285.0 to 670.2 ps.
   * - R15
     - Setup searched with one late input is shorter than with two late inputs together.
       ``tclsh studies/review.tcl 2`` bisected TLMAJ3 from 000 to 011 in 10 steps over -300 to 300 ps (0.59 ps
       resolution). B alone, with C early, had a setup of -4.69 ps, and B and C together 5.86 ps, an excess of
       10.55 ps. A second simulation confirmed the joint value, because both inputs captured at 5.86 ps and did not
       at 4.10 ps (30% short).
     - high
     - A joint setup bench at the middle grid point, whose excess over the single-input value is stated in the
       datasheet and applied as clock uncertainty in the block's constraints.
     - benches/joint.tcl and the rows TLMAJ3_joint_excess and TLSUM_joint_excess, with the same disturbance as
       signoff (1% push-out of CLK to Q), at 3.1 ps resolution. TLMAJ3's B and C late together from 000 need
       40.6 ps of setup against 34.4 ps for one input, 6.2 ps more at both corners. The largest excess is on hold
       with falling data: 18.8 and 25.0 ps for TLMAJ3, 28.1 and 40.6 ps for TLSUM (typ, slow). A second
       simulation on the schematic TLMAJ3 (tests/gates.test, gates-7.1) finds B and C captured at the joint setup
       with under 1% push-out and disturbed 30% short of it. The block's timing run is still to come.
   * - R16
     - The plan allowed 110 minutes on two cores against a limit of 60. ``tclsh studies/review.tcl 3`` timed five
       runs of one two-cycle TLMAJ3 schematic transient with one thread and a 10 ps step. They took 0.57 to 1.02
       core-seconds (median 0.94), of which ngspice's analysis was 0.35 to 0.62 s and the rest was loading. The
       spread between runs is large, and an earlier run of the same case gave 0.54 to 0.86 (median 0.59). Every run
       was over the 0.45 core-seconds per transient that the plan requires, and 8,000 transients at the median
       come to 125 core-minutes against 60. The extracted netlist will be slower.
     - high
     - 60 minutes on two cores is the only limit, and each budget line is its transient count times the measured
       time per transient. Fixed in the plan.
     - ``make bench-ci`` at 78e7f0e took 24.2 minutes on two cores. In it the truth-table bench ran 334 transients
       of 1,240 clock cycles of the library in 218.4 core-seconds, models loaded, which is 0.35 core-seconds a
       two-cycle trial (doc/bench-ci.md). The rate of the bench is under the plan's 0.47, so no cut of the
       architecture's Budgets was needed. The characteriser's rate is not (R18). ``make bench-ci`` is read again
       as cells and corners are added.
   * - R17
     - TLSUM's 184 and 375 ps patterns under one ``when`` class. signoff compares an arc with the slowest state its
       ``when`` allows, so a table holding the fastest is 51% out, and one holding the class's slowest leaves hold
       analysis up to 190 ps optimistic.
     - high
     - Two arcs per output edge. The arc with no ``when`` holds the slowest pattern, and an arc whose ``when`` is the
       full minterm of the fastest pattern holds that pattern alone.
     - Both arcs of every output edge of TLMAJ3 and TLSUM pass signoff's arcs check at both corners; the fastest
       arc's ``when`` is the full minterm (for example ``A&B&C&!K`` on TLSUM's Q rise).
   * - R18
     - About 15,200 transients against 40 core-minutes allow 0.16 core-seconds each, where one flip-flop transient
       took 0.5 to 1.6.
     - high
     - Budgets counts transients line by line (about 8,000), and each line's budget is its count times the time
       ``make bench-ci`` measures on the extracted TLMAJ3.
     - ``make bench-ci`` measures it. At the truth-table bench's 0.40 core-seconds a two-cycle trial, the plan's
       7,700 trials come to 51 core-minutes against 60 (doc/bench-ci.md). The sequential characterisation of TLMAJ3
       and TLSUM at two corners took 850 transients in 15.8 core-minutes on two cores at 78e7f0e, 1.1 core-seconds
       each, because its cycles are 2.4 and 3.6 ns long and run at ``reltol=1e-4`` to match signoff's slews. At that
       rate the five threshold gates at four corners would take about 80 core-minutes for the characteriser alone.
       Open: the supply check, and the cut of the characteriser's cycle lengths before more gates and corners are
       added.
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
     - The joint bench's rows, one per gate, with 50 ps, the block's clock uncertainty, in the limits file, and the
       second simulation of gates-7.1. The block's timing run applies the 50 ps as clock uncertainty at both 1.2 V
       corners (block_timing, doc/block.md). Its setup rows pass; its hold row misses by 130 ps and stands in
       signoff/pending until the clock tree and a delay on the paths into TLDFF exist.
   * - R21
     - A stage that keeps one core busy for 10 CPU-minutes was projected at 5 minutes on two cores, and OpenROAD's
       minutes were measured with a thread on every core.
     - medium
     - ``make bench-ci`` runs the whole CI on two cores and records the wall time.
     - ``make bench-ci`` runs each stage of ``make test`` under ``taskset`` on two CPUs and records its wall and CPU
       time (doc/bench-ci.md). The apt-get step is not timed, and the block's flow is not built yet.
   * - R22
     - A gate with weights 2, 2, 1, 1, 1 and T = 4 passed drc and lvs and had schematic margins of 108 and 169 mV at
       typ. Extracted, with 300 ps of CLK low, the node that fell in the previous cycle reached only 1.04 V, and 7
       of 14 patterns decided wrongly at typ and 14 at slow. About 9 fF of wiring on each of SL and SR, half of it to
       CLK, against two 0.3 um precharge PMOS.
     - high
     - Precharge sized for the sense-node load that the bank width implies, an equaliser between SL and SR on CLK,
       and CLK kept away from SL and SR across the bank, as measurement on the generality set settles. The minimum
       CLK low is a number of the specification.
     - Covered. The sizing stage gives the latch PMOS and precharge two 0.6 um fingers a side for every bank up to
       16 fingers, chosen with ``tclsh studies/precharge.tcl`` on the first sizing's cells, where the equaliser
       alone also worked and taking out CLK's coupling did not (doc/gates.md, Sense PMOS). The generality set meets
       every row at slow_1p08V_125C in ``make signoff-generality``, with 37.7 mV or more (GEN_NEG2 at T - 1), and
       every library gate at both corners in ``signoff run signoff/ubatl.toml``. ``make study-gates`` ran 60 gates
       at both 1.2 V corners and set the limits that the spec reader enforces (R33). CLK low was not lengthened.
   * - R23
     - After a cycle with the same result, TLMAJ3's margins at typ were 159 and 390 mV against the reported 202 and
       560, and TLSUM's 71 and 74 against 112 and 115. The gate of R22 failed the other way.
     - high
     - A three-cycle trial: the opposite result, the pattern, the pattern again. Right only when both decide right.
     - benches/truthtable.tcl runs every trial so and takes the lesser of the two figures (tests/truth.test,
       truth-1.6, 2.3, 2.6, 3.7). A patched TLMAJ3 wrong only after the same result is caught in the third cycle
       (truth-6.5), and one wrong only after the opposite result in the second (truth-6.6). The new margins at T are
       157.15 mV for TLMAJ3 and 69.56 mV for TLSUM at typ_1p20V_25C.
   * - R24
     - TLMAJ3 001 at typ: raising only C gave 560 mV, raising A and B with it about 450 mV, because they conduct
       past the threshold voltage.
     - medium
     - Every input moves against the correct output.
     - The direction table for both weight signs and both outputs, inputs at 0 included (truth-1.3), and the
       stand-in gate whose turn-over follows the sum of all three inputs (truth-5.1, 5.2). TLMAJ3's schematic margin
       at T - 1 is 395.2 mV at typ_1p20V_25C, and every pattern now has a margin, so TLDFF has a T - 1 row.
   * - R25
     - A schematic turn-over at 0.9 V reported at the 0.6 V edge, with an extracted 0.65 V, gave a ratio of 1.08
       against a true 0.72.
     - medium
     - A schematic margin at the edge makes the ratio fail with the pattern named, unless the extracted search also
       ended there.
     - truth::ratio gives 0 for that pattern and the report names it (truth-2.9, 2.10).
   * - R26
     - TAP's substrate contacts straddle the VSS rail, so a TAP in the flipped row shifted by one site puts its
       contacts 0.14 um from them (CntB.a1, CntB.b, CntB.b2).
     - medium
     - Shapes that straddle a rail repeat at the site pitch.
     - Covered. TAP draws one substrate contact centred in each site (generality-3.1), and abutment in
       ``make signoff-generality`` passes with the pair placed. The first run of that configuration, before the
       change, failed CntB.a1, CntB.b and CntB.b2 at TAP beside TAP.
   * - R27
     - The installed ORFS platform makes Metal1 tracks at 0.48 um and Metal2 at 0.42 um, and on it Q of every
       threshold gate had no on-grid access point.
     - low
     - The block's platform folder makes the tech LEF's tracks, and the pin-access check reports the stock grid
       beside them.
     - The pin-access check reports the stock grid as a figure (``make pinaccess-stock``, doc/pinaccess.md): on it
       Q of both threshold gates, INV_X1/A and Y and TIE/HI have no on-grid point, and CLK one. On the tech LEF's
       grid ``make pinaccess`` finds 3 points or more on every library pin. The block's platform folder makes the tech
       LEF's tracks, and ``make pinaccess-block`` finds 3 points or more on every pin of the routed block.
   * - R28
     - A three-cycle trial lasts 1.7 times a two-cycle one, and the supply check was still counted with two-cycle
       trials: about 11,900 transients, 71 minutes on two cores.
     - high
     - One schematic search per weight class, the supply check's margins at its lower point only while the supply
       study shows them monotonic, the generality set at the slow corner only in CI, and a recount of about 7,700
       two-cycle trials. Extracted patterns are never cut.
     - The bench runs one schematic search per weight class (truth-1.5), and 011 and 110 give the same schematic
       margin to 0.1 mV (truth-6.4). The generality set runs at the slow corner only. ``make bench-ci`` at 78e7f0e
       took 24.2 minutes on two cores with the set, whose run took 4.1 minutes and 340 transients against the 500
       budgeted, and the plan's 7,700 trials come to 45 core-minutes at the truth-table bench's measured rate
       (doc/bench-ci.md). Open: the supply check, which is not built, and the characteriser's rate (R18).
   * - R29
     - A 450 ps period with a 50% duty cycle gives 225 ps of CLK low at the pin, less after the clock buffers, and
       the schematic TLMAJ3 was wrong in 6 of 32 cycles at 200 ps.
     - high
     - The block's timing run reports minimum pulse width slack on the propagated clock at both corners, and its
       document states the duty cycle.
     - The block_timing rows: minimum pulse width slack on the propagated clock at 1.5 ns and 50 % is 442.3 ps at
       typ_1p20V_25C and 201.7 ps at slow_1p08V_125C (doc/block.md). tests/timing.test holds CLK low 10 ps under
       a gate's minimum to a failing slack.
   * - R30
     - signoff's arcs check expects a cell to fail 30% short of its stated pulse width, and a gate with short sense
       lines is still right at 210 ps against a library-wide 300 ps.
     - medium
     - Each gate states its own minimum CLK low, one 50 ps step over the shortest that passes, at or below
       clk_low_ps, and runs its margin trials there.
     - Each gate's minimum CLK low is stated in its Liberty file and held by the row NAME_clk_low, now by the rule
       of R44 and R45: 160 and 230 ps for TLMAJ3, 250 and 370 ps for TLSUM, at typ_1p20V_25C and slow_1p08V_125C.
       The truth-table bench runs each library gate's trials at that value (gates-6.4). signoff's arcs check finds
       every gate disturbed 30% short of it but TLSUM at slow_1p08V_125C (R45).
   * - R31
     - The routed check wants a block with every row cell, and logic, liberty and arcs want each cell's Verilog
       and Liberty, so a generality configuration run whole fails four checks on every landing.
     - medium
     - The configuration runs with --only drc, lvs, lef, pex, original, abutment and spec, and its document says
       why.
     - Covered. ``make test`` runs ``signoff run signoff/generality.toml --only drc,lvs,lef,pex,original,abutment,spec``
       after the library, and it ends in SIGNOFF PARTIAL with every check it runs passed (doc/generality.md).
   * - R32
     - A NOR2's 00 turns over near 0.6 V by a triode estimate, the edge of a 0 to VDD/2 search at typ.
     - low
     - A schematic search that has not turned over by VDD/2 goes on to VDD.
     - A stand-in turning over 2 mV past VDD/2 is found, and one 2 mV past VDD reports the edge (truth-5.1). NOR2
       itself is not built (R5).
   * - R33
     - The gate study found gates that fail with any precharge tried. A 3, B 2, C 1 with T = 6 leaves 111 with 12
       input fingers against 11 threshold fingers, and its schematic decides 111 wrongly at typ_1p20V_25C. All
       seven such gates of the sweep failed, and every gate at 11 fingers or fewer passed.
     - medium
     - A decision limit: at a pattern whose sum is T or T - 1 neither bank may conduct more than 11 fingers. The
       study chooses it first, then the fan-in and weight limits within it, and the spec reader refuses a spec
       past any of them.
     - ``make study-gates`` (doc/study-gates.md) and the spec tests just past each limit (over_decision,
       over_weight, over_fanin).
   * - R34
     - The half-width finger of TLMAJ3 now gives margin_ratio 0.8533 at typ_1p20V_25C and passes the 0.8 row. The
       fault still takes a third off the extracted margin at T (129.7 against 187.3 mV), but the stronger sense
       PMOS lowered the schematic reference to 152.0 mV, under the healthy extracted margin.
     - medium
     - None was made for the case itself. Since each gate's trials run at its own stated CLK low (R30), 200 ps at
       typ, the healthy extracted margin at T is 152.2 mV against the schematic's 162.6 mV.
     - signoff's fault run on 2026-12-21, with the settled simulator options of R49: with the half-width finger
       margin_ratio is 0.7355 at typ_1p20V_25C and 0.6156 at slow_1p08V_125C at the CLK low of R44 and R45 (160 and
       230 ps), so the fault is caught at both corners, at typ with 0.06 to spare (0.03 on ngspice's own
       tolerances). At 160 ps the schematic reference (146.2 mV at T) again sits under the healthy extracted margin
       (168.2 mV). At 200 ps the ratio had been 0.5430 and 0.4996.
   * - R35
     - At the stated CLK low that the zero-offset table gave (200 ps at typ_1p20V_25C, 300 ps at slow_1p08V_125C,
       the table right from 150 and 250 ps on a 50 ps grid), the extracted TLSUM kept 0.6348 of its schematic
       margin at typ and 0.6709 at slow, on the T - 1 patterns with K = 1 (56.7 against 89.3 mV at typ). At 300 and
       450 ps its ratio was 1.0014 and 1.0043. The table at zero offset does not see the margin that an incomplete
       precharge costs.
     - medium
     - The stated CLK low is the shortest 10 ps step at which every truth-table row holds, margin_ratio included
       (R44, R45). TLSUM's precharge was not resized; that is for the energy study (R40).
     - Covered. ``make lib`` states TLSUM's CLK low at 250 ps at typ_1p20V_25C and 370 ps at slow_1p08V_125C, where
       ``signoff run signoff/ubatl.toml`` gives margin_ratio 0.8468 and 0.8274 with the settled options of R49,
       within the corners' clk_low_ps (300 and 450 ps). One step below, at 240 and 360 ps, the ratio is 0.7757 and
       0.7714 (tests/gates.test, gates-9.1). The pending row is gone.
   * - R36
     - TLMAJ3 at typ_1p20V_25C with 6 fF on Q and QN draws 42.1 fJ in a cycle in which Q holds, and the Liberty
       gave 0.003 fJ, because neither CLK nor QN had internal power. At an activity of 0.36 or less OpenSTA's power
       is half the truth or less.
     - high
     - Internal power on CLK for the holding cycle, checked once against a second simulation within 10% at both
       corners.
     - Covered. CLK carries the holding cycle's energy over CLK slew, the mean over every pattern (doc/characterisation.md,
       Internal energy). tests/energy.test (energy-3.1) holds OpenSTA's report_power of one instance within 10% of
       ngspice runs of the extracted gate through every pattern, for TLMAJ3 and TLSUM at both corners: holding
       41.5 against 41.2 fJ and toggling 75.1 against 74.2 fJ for TLMAJ3 at typ_1p20V_25C (doc/gates.md, Energy).
       signoff's arcs check judges the CLK table too (TLMAJ3 at typ_1p20V_25C: 43.23 fJ in the table at 20 ps, 44.54
       fJ in its ngspice run).
   * - R37
     - Inputs {A 2 B -2} with T = 1 reach only the sums -2, 0 and 2, and {A 3 B -1} with T = 1 only -1, 0, 2 and
       3. The bench printed no margin_T, and signoff failed the row with no value, though both gates were right at
       both corners.
     - medium
     - margin_T at the least reachable sum of at least T and margin_Tm1 at the greatest reachable sum below T, each
       printed with its sum.
     - Covered. GEN_GAP and GEN_SKEW are the two gates in the generality set, and at slow_1p08V_125C they meet every
       row with margin_T at sum 2 (402.23 and 219.87 mV) and margin_Tm1 at sum 0 (62.38 and 590.67 mV)
       (doc/generality.md). tests/truth.test checks the sums of both gates, TLMAJ3, TLSUM and a gate with T below
       zero (truth-1.7), the patterns searched (truth-1.8), the report (truth-1.10), and that a gate with no sum on
       one side of T fails (truth-1.9).
   * - R38
     - A gate with an input named F gave margins of 0 at both corners with no error, because the node of input F
       was the vector ``f`` that the control script uses for its trial figure. N and X turned the echoed records
       into waveforms.
     - medium
     - Input nodes carry the prefix ``in_`` and the bench's own vectors ``tb_``. The characteriser, the energy bench
       and the clock study build their decks with the same input nodes.
     - Covered. GEN_FNX (inputs F 1, N 2, X 1, K -1, T = 2) meets every row at slow_1p08V_125C, margin_T 78.46 mV
       (doc/generality.md). truth-7.4 runs TLMAJ3's schematic with its inputs named F, N and X and finds the margin
       of 011 that A, B and C give, where the bench before the change read 0 there. truth-1.11 checks that no
       deck vector is named f, n, x or after an input node. ``make lib`` wrote the same Liberty files as before the
       renaming.
   * - R39
     - Seven of our cells placed with OpenROAD in four rows at 32% utilisation routed with no violations, but the
       kit's DRC found NW.b1 3, NW.c 6 and NW.a 1, each at an empty site beside a cell. ``tapcell`` staggered the
       taps, so the VNW stripes never joined, and ``filler_placement`` with TAP alone stopped on a 43-site gap.
     - high
     - FILL at 1, 2, 4 and 8 sites and DECAP at 4 and 8, from specs, built before the block, and our own TAP
       columns (R4).
     - Covered by the row test and the block's routed check, whose DRC runs on the filled, routed block. ``make row`` places one row of every row cell with gaps of 1 to 9 sites, fills it with
       ``filler_placement`` (once with FILL_1, FILL_2, DECAP_4 and DECAP_8, the block flow's list, and once with
       the four FILL cells) and runs the kit's DRC on its GDS: every site filled and no marker in either run
       (doc/fill.md). The same row without its fillers gives NW.b1, NW.c and LU.a markers, and row-5.1 fails the
       test with a planted placement that leaves the gaps empty. signoff's drc, lvs, lef, abutment and decap rows
       pass for all six cells.
   * - R41
     - ``make bench-ci`` at efecd1a used 26.2 core-minutes on one machine and 40.7 on another for two threshold
       gates at two corners, and signoff's logic and arcs checks grow with every gate and corner, so the whole
       release came to about 59 to 90 minutes on two cores.
     - high
     - The bench-ci report projects the whole release from measured per-item costs, signoff's checks per cell and
       corner, and lists cuts in our own run counts with their savings.
     - Open. ``make bench-ci`` at 58c39d4 took 21.6 minutes on two cores today, with the holding-cycle energy, the
       CLK low rule of R44 and R45, every search seeded from the committed Liberty and the pin-access stage (0.5
       minutes). doc/bench-ci.md projects the first release (sixteen cells, four corners, the block's 8-minute
       budget, faults and the generality set) to 120.4 minutes on two cores, 52.1 of them the threshold gates'
       characterisation (132.9 and 67.9 at 51556b5). The two cuts left, fewer model loads and a shorter CLK high in
       the truth-table trials, save 1.5 and 5.8 minutes, so no cut in our own run counts brings it under 55.
       signoff/pending holds the projection, and the next review changes the plan with these figures.
   * - R42
     - With an ideal clock the hold slack from TLSUM's Q to another TLSUM's K is 30.4 ps at typ_1p20V_25C, against
       246 to 291 ps on the kit's flip-flops, and no corner is faster than typ.
     - low
     - None in the first release. A fast corner comes after the supply study if the two-core budget allows it, and
       the block's hold slack is reported at both corners it has.
     - Open: no fast corner and no block timing run yet.
   * - R43
     - Internal power on QN would count a toggling cycle twice, because Q's table already holds the whole cycle
       (136.3 fJ for rise plus fall in TLMAJ3's at typ), and an unconditional 42 fJ on CLK would do the same.
     - high
     - QN keeps no internal power, and the holding cycle goes on CLK under a ``when`` that is false whenever Q
       toggles. If signoff cannot judge such a table, a 'tool:' row and the second simulation stand in.
     - Covered. The condition is ``(Q&(F))|(!Q&!(F))`` with F the next_state, true exactly when Q equals the next
       state for every pattern of both gates (gates-5.6), and QN has no internal_power group (gates-8.1).
       OpenSTA's toggling cycle stays within 10% of ngspice (energy-3.1). signoff's arcs check judged every CLK table
       at both corners, so no 'tool:' row was needed.
   * - R44
     - On a 50 ps grid, with the stated value one step above the shortest that passes, a gate whose table fails
       below 105 ps, or whose edge lies between 150 and 175 ps or between 200 and 210 ps, is stated where signoff's
       arcs check still finds it working 30% short of the stated value.
     - high
     - The zero-offset edge is searched to 10 ps, and the stating rule is tested with edges at 95, 120 and 160 ps.
     - Covered. The deck bisects the table 7 times over 0 to 800 ps. The rule states 100, 120 and 160 ps for those
       edges, each more than 30% above 0.7 of it (gates-4.6). signoff's arcs check finds TLMAJ3 disturbed at 112
       ps against its stated 160 ps at typ_1p20V_25C and at 161 against 230 ps at slow_1p08V_125C, and TLSUM at
       175 against 250 ps at typ.
   * - R45
     - With one time constant for the residue, TLSUM's ratio reaches 0.8 about 1.6 edges out, while signoff's arcs
       check wants the gate disturbed at 0.7 of the stated value, at most 1.43 edges.
     - high
     - The stated value is the shortest 10 ps step at which every row holds. Where signoff then finds the gate
       undisturbed 30% short of it, a 'tool:' row gives both figures and our own test, a row failing one step
       below, stands in.
     - TLSUM at slow_1p08V_125C is stated at 370 ps against a zero-offset edge of 220 ps, and signoff finds it
       working at 259 ps. signoff/pending holds that item as an open design item (R50), and tests/gates.test (gates-9.1)
       runs the truth-table bench one step below the stated value, where margin_ratio fails at both corners. The
       rule itself is tested with rows met two steps above the edge (gates-4.7), rows that fail at clk_low_ps
       (gates-4.8) and a seed from the committed Liberty file that still holds or has gone stale (gates-4.15).
   * - R46
     - tests/faults/half_width_finger.patch halved the first finger whose net is A, so TLDFF, which has only D,
       would build unchanged and its fault entries would pass. The patch's header named TLMAJ3, and a quarter of
       A's width, which is false for TLW211's A of weight 2 (an eighth).
     - medium
     - The patch halves the first finger of the spec's first input whatever its name, its header names no gate,
       and every library threshold gate has its own lvs and margin_ratio fault entries.
     - Covered for TLMAJ3 and TLSUM. ``signoff run signoff/ubatl.toml --only faults`` caught
       half_width_finger_TLSUM_lvs (XMBL1 at 0.45 against 0.6 um) and half_width_finger_TLSUM_ratio (0.7219 at
       typ_1p20V_25C and 0.6604 at slow_1p08V_125C), with both TLMAJ3 entries. TLW211, TLMAJ5 and TLDFF get
       their pair with their specs.
   * - R47
     - CLK to Q at 0.8 V is about four times that at 1.2 V, so the projection that priced the reduced-supply
       corners at their 1.2 V cost was about 1.4 times low.
     - medium
     - ``make bench-ci`` runs one scratch characterisation and truth-table search of TLMAJ3 at a provisional tt
       0.8 V 25 C corner and an ss 0.72 V -40 C corner, and projects each corner at its own cost.
     - Covered. The scratch stage of ``make bench-ci`` runs TLMAJ3 alone at both signoff corners and at tt 0.80 V 25 C
       and ss 0.72 V -40 C (.ci/benchci-corners.toml), on clocks stretched 3.5 and 6.5 times. Against
       typ_1p20V_25C its characterisation cost 1.36 and 2.10 times as many ngspice core-seconds and its truth-table
       bench 1.53 and 3.64 times, and the projection prices each reduced-supply corner at its own ratio.
   * - R48
     - In OpenROAD 26Q2's Tcl an access point's types and directions come back as bare pointers, so a planar-only
       point on Metal1 would count as if a Via1 went up from it. Reading access points by id past the last one
       crashes OpenROAD. A cell's points from all its unique instances share one list, each point in its own
       instance's orientation: one run with PA_TWO in R0 and MX gave each instance 3 points where it has 2.
     - medium
     - Points come from the block's own list (``getAccessPoints``), and only core cells are counted: OpenROAD gives a
       core cell's pin at or below the via-access layer no planar access, so a Metal1 point it keeps has a Via1 up.
       A counted point must have an access left, on Metal1 or Metal2, on both grids. A design is run once per
       orientation, and a run with more unique instances than cells fails.
     - tests/pinaccess.test: points without access, on Metal3 or off a track do not count (pinaccess-1.6), R0 and
       MX together give 2 points (2.7.1), a flipped point lies in its own orientation (2.7.3), and a cell at two
       offsets to the tracks fails (2.7.2). A planar-only Metal1 point is not tested, because OpenROAD makes none
       for a core cell and no LEF case of ours can produce one.
   * - R49
     - On a margin-search deck of the extracted TLMAJ3 at typ_1p20V_25C the margin read 110.6 mV on the bench's
       settings (ngspice's own tolerances, 10 ps ceiling), 106.6 mV with the characteriser's options and 104.8 mV
       with those and a 2 ps ceiling. The schematic search moved from 158 to 148 and 131 mV at 20 and 50 ps.
     - high
     - Every margin search runs with gear, trtol 0.05, reltol 1e-5 and a 10 ps ceiling, the cheapest setting of
       ``tclsh studies/settle.tcl`` within 1% of the reference run (gear, trtol 0.05, reltol 1e-5, 2 ps) at every
       weight class of TLMAJ3 and TLSUM at both corners (0.25% at worst, against 2.78% before). Each deciding
       cycle's turn-over is now read from its own figures, because the lesser figure of the two bends where the
       other cycle takes over.
     - Covered. truth-9.5 runs the bench's searches on its settings and on the reference's at the pattern with
       most inputs at 1 at T and at T - 1 of every library gate, both corners and both netlists: within 0.25%
       at all 16 points. truth-9.6 runs reference trials 1% either side of each margin the bench reports, and
       misses at TLSUM's schematic 0111 at slow_1p08V_125C, where an 8-trial search leaves a 3 mV bracket across
       a step, and at four extracted points of TLDFF and TLMAJ3 at the pulse-width tables' CLK lows
       (tests/misses). The stated CLK lows held (160, 230, 250 and 370 ps), and every truth-table row still
       holds (doc/truthtable.md). The settled options cost about four times the bench's core-seconds
       (doc/bench-ci.md).
   * - R50
     - signoff's message for the pulse-width item of TLSUM at slow_1p08V_125C names ``models.differs`` for a pulse
       width of another definition, so the row that blamed the tool was a gap in the design.
     - medium
     - The pending row states both figures as an open design item. The clock-load and energy study reports for
       each sizing whether TLSUM comes within signoff's 30% window with every row held. If none does, the
       definition goes under ``[models] differs`` with our own test on every clocked gate and corner.
     - Open. signoff/pending holds the item with the stated 370 ps and signoff's 259 ps, and gates-9.1 shows a row
       failing one step below the stated value at both corners. No pending row starts with 'tool:'.
   * - R55
     - Scalar CLK widths: TLMAJ3, slow_1p08V_125C, 0.15 ns CLK slew, both phases 1.05 times stated, read 32 of 65
       walk captures wrong.
     - high
     - Width tables over CLK slew to 0.15 ns, high and low searched together on slower ramps.
     - The pulse_NAME bench.
   * - R56
     - TLSUM's constraints, stated under one side state, failed in others: 9 of 48 (typ), 12 (slow); A falling
       needs 203.1 ps held, 100.0 stated.
     - high
     - Every deciding side state; fastest arcs over the whole grid.
     - The states_NAME bench.
