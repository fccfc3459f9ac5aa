# ubatl

ubatl is a cell library of clocked differential threshold gates for IHP SG13G2. A threshold gate compares the
weighted sum of its inputs with a threshold in a current-mode sense amplifier at the rising clock edge, and an SR
latch holds the decision for the rest of the cycle, so to synthesis, timing and routing tools every gate is an
edge-triggered flip-flop. Every cell is drawn by one layout synthesiser, written in Tcl and run inside Magic with the
kit's tech file. It reads a short spec and writes the cell's schematic, layout, GDS and LEF, taking every width,
spacing and enclosure from the kit's rule file when it runs.

## Commands

These two commands do all the set-up on a fresh machine:

    make          # rebuild every cell from specs/ into build/cells/
    make test     # rebuild and characterise, unit tests, pin access, the row test, the block, signoff on the library, then on the generality set

`make test` prints two verdicts of `signoff`, the sign-off command installed on the machine: the library's, then the
generality set's. Only SIGNOFF PASS of the library's run is signed off. SIGNOFF OPEN means that everything still
failing stands in signoff/pending with its reason, and no release is cut while that list holds a row. The generality
set's run is limited with `--only`, so its last line, which is the last line of `make test`, is SIGNOFF PARTIAL when
every check it runs passes, and SIGNOFF FAIL otherwise. CI runs `bash .ci/run`, which installs what it uses,
prints signoff/pending and calls `make test`.

`make lib` characterises the cells on their extracted netlists and writes the Liberty files to build/lib/ and the
Verilog models to build/verilog/ (doc/characterisation.md). The threshold gates are flip-flops in Liberty, with
CLK to Q tables for the slowest pattern and for each pattern that is the fastest somewhere on the grid, setup and
hold in every side state in which an input decides, and their own minimum CLK high and low as tables over CLK
slew, each CLK low found with CLK high at its minimum. signoff runs the pulse-width bench (benches/pulse.tcl) on
each gate, with both phases 5% over the stated widths at every CLK slew and through a kit clock buffer, and the
side-state bench (benches/states.tcl). `tclsh char/sides.tcl` finds the joint bench's input pairs from the
schematics, once, and again when a threshold gate is added. After a change to the synthesiser or the characteriser, `make views`
copies the rebuilt LEF, SPICE, Liberty and Verilog over the committed ones in lef/, spice/, lib/ and verilog/, and
the gates' timing tables to doc/timing.md, and `make doc` rewrites doc/template.md. signoff compares the committed
views with the rebuilt ones.

The generality set is eight gates that the library does not ship, with specs in tests/cases/gates/. `make test`
builds them into build/generality/cells/ and runs `signoff run signoff/generality.toml` on them with TAP, limited
with `--only` to the checks that apply to a gate with no Liberty or block, so its verdict is SIGNOFF PARTIAL
(doc/generality.md). `make study-gates` runs the offline sweep of 63 gates at both 1.2 V corners behind the
synthesiser's decision, fan-in and weight limits, and writes doc/study-gates.csv, doc/study-gates.md and synth/limits.tcl.

`make pinaccess` runs OpenROAD's pin-access analysis on one R0 instance of every built library cell and prints
each signal pin's on-grid Metal2 access points and their tracks, then every pin under two points; it exits non-zero
if there is one. `make pinaccess-generality` does the same for the generality set, and `make test` runs both. Neither
rebuilds a cell: run `make` and `make generality` first. `make pinaccess-stock` reports the library on the installed
flow platform's tracks, as a figure (doc/pinaccess.md).

`make row` is the row test: OpenROAD places one row of the built row cells with gaps of 1 to 9 sites, fills it with
`filler_placement`, once with the block flow's fillers (FILL_CELLS in the Makefile: FILL_1, FILL_2, DECAP_4,
DECAP_8) and once with the four FILL cells, and the kit's KLayout DRC runs on the filled row's GDS. It fails on an
empty site or a DRC marker (doc/fill.md). `make test` runs it after the pin-access checks.

`make block` builds the clocked four-bit carry and sum block (doc/block.md). `make block-sim` runs its netlist
against a behavioural adder in Icarus, `make block-flow` places and routes it through OpenROAD-flow-scripts on a
platform folder of our views under build/block/, `make block-taps` checks that every row has its TAP columns, and
`make pinaccess-block` runs the pin-access check on the routed block. `make block-timing` times the routed block with
its parasitics at every corner and judges the block's slack rows of the limits, which signoff's spec check cannot
take (doc/block.md). `make test` runs both after the row test and before signoff, whose routed check reads the
block's odb and GDS.

`make bench-ci` runs every stage of `make test` on two cores, runs TLMAJ3 alone at two provisional reduced-supply
corners (.ci/benchci-corners.toml), and writes the times and a projection of the whole first release on two
cores to doc/bench-ci.md. It is a benchmark, not part of CI.

## Tools

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, LEF, abutment and the rest of its checks |
| Magic 8.3 | the synthesiser runs inside it, with the kit's magicrc |
| the kit's sg13g2_stdcell SPICE netlist | the pulse-width bench's clock buffer, sg13g2_buf_2 |
| netgen, ngspice, KLayout | called by signoff |
| OpenSTA (`sta`), Yosys | the Liberty tests read our number format with both; `sta` times the routed block |
| OpenROAD 26Q2 | the pin-access check (`pin_access`), the row test (`filler_placement`) and the block |
| OpenROAD-flow-scripts, in $FLOW_HOME | the block's flow; the platform folder takes setRC.tcl from its ihp-sg13g2 platform, and `make pinaccess-stock` its make_tracks.tcl |
| Icarus Verilog (`iverilog`, `vvp`) | the block's testbench |
| $PYTHON_EXE, a Python with KLayout's `klayout` module | the row test's GDS writer and the kit's DRC script (run_drc.py) |
| tclsh with tcllib | the rule reader (json package), unit tests (tcltest) |
| Python 3.11 or later | tomllib reads the corner table of signoff/corners.toml for the characteriser and the benches |
| GNU time | CPU time of the ngspice runs of the characteriser and the benches |
| taskset | `make bench-ci`, which holds every stage to two cores |
| IHP SG13G2 open PDK | under $PDK_ROOT/ihp-sg13g2 |

## Cells

A cell is a spec in specs/ and one `bin/tlsynth` call. The cells built so far:

| cell | kind | ports | size |
|---|---|---|---|
| TLMAJ3 | threshold, Q = A + B + C >= 2 | CLK, A, B, C, Q, QN, VDD, VSS, VNW | 22.08 x 5.04 um |
| TLSUM | threshold, Q = A + B + C - 2K >= 1 | CLK, A, B, C, K, Q, QN, VDD, VSS, VNW | 22.08 x 5.04 um |
| TLDFF | threshold, Q = D | CLK, D, Q, QN, VDD, VSS, VNW | 17.28 x 5.04 um |
| INV_X1 | inverter | A, Y, VDD, VSS, VNW | 1.44 x 5.04 um |
| TIE | tie | HI, LO, VDD, VSS, VNW | 1.44 x 5.04 um |
| TAP | tap | VDD, VSS, VNW | 0.96 x 5.04 um |
| FILL_1, FILL_2, FILL_4, FILL_8 | fill, no devices | VDD, VSS, VNW | 0.48 to 3.84 x 5.04 um |
| DECAP_4, DECAP_8 | decap, MOS capacitance between VDD and VSS | VDD, VSS, VNW | 1.92 and 3.84 x 5.04 um |

A threshold gate captures its function at the rising edge of CLK and holds Q and QN until the next one, so it is
used like a flip-flop. doc/gates.md describes its circuit, layout and pins.

VNW is the NWell bias rail. Row cells have no well ties, so their NWell carries no label and their LEF lists VNW as
a power pin with no shape. TAP ties the NWell to its full-height VNW stripe on Metal2 and the substrate to VSS.
TAP has no logic, so its stated bench stands in for the models checks: `tclsh benches/taptie.tcl` extracts the row
TAP, INV_X1, TAP flat and reports tied = 1 when every PMOS body is on VNW and every NMOS body on VSS
(doc/taptie.md). signoff runs it as the bench tap_tie.

Every site of a placed row must hold a cell, because a row cell's NWell and pSD stop at its side edges and the cell
next door carries them on. FILL cells draw only the rails, the NWell and the pSD strip, and DECAP cells add an NMOS
gated by VDD and a PMOS gated by VSS. Both are physical cells with no logic, so `tclsh benches/decap.tcl NAME`, the
decap bench, stands in for the models checks of a DECAP: it gives the capacitance between VDD and VSS at each corner
(29.0 fF for DECAP_4 and 102 fF for DECAP_8 at typ_1p20V_25C), against the limits of its datasheet in doc/fill.md.

TIE is a cross-coupled pair, with the PMOS gate on LO and the NMOS gate on HI. Its only other state (HI low, LO high)
has both devices off, and their leakage pulls HI up and LO down until the pair latches the right way.
`tclsh benches/tiestart.tcl` starts the schematic in that state at 1.2 V, and at tt, ss and ff and at -40, 25 and
125 C HI reached 90% of VDD within 1.07 ms, the slowest being ss at -40 C. The charge estimate of
`tclsh benches/tiestart.tcl estimate`, which integrates the leakage currents into the node capacitances in voltage
steps, gives 1.06 ms there and 3.45 us at tt and 25 C, where the simulation gives 3.51 us.

Every threshold gate has a truth-table bench, `tclsh benches/truthtable.tcl NAME`, which signoff runs on the
extracted gate at each corner for the specification's rows errors, margin_T_mV, margin_Tm1_mV and margin_ratio.
Each margin trial decides the pattern after both previous results, with CLK low at the gate's own stated minimum
from its Liberty file, which the row NAME_clk_low holds at or below the corner's clk_low_ps, the library's
shortest CLK low (300 ps at typ_1p20V_25C, 450 ps at slow_1p08V_125C). The document Truth-table bench in doc/
describes it and its results. `tclsh studies/truthclock.tcl` runs the study behind its clock times, and
`tclsh studies/settle.tcl` the one behind its simulator settings, which holds each margin within 1% of a reference
run (gear, trtol 0.05, reltol 1e-5, 2 ps ceiling).

`tclsh benches/joint.tcl NAME` is the joint setup and hold bench, which signoff runs at each corner for the row
NAME_joint_excess: two deciding inputs late together against the single-input values in the Liberty file
(doc/characterisation.md, Joint setup and hold).

`tclsh benches/energy.tcl` sets OpenSTA's power of one gate, in a cycle in which Q toggles and in one in which it
holds, beside ngspice runs of the extracted gate over every pattern (doc/gates.md, Energy).

`tclsh studies/precharge.tcl` runs the bench on a gate with devices added to its sense nodes, the runs that sized
the sense PMOS (doc/gates.md, Sense PMOS).

`tclsh studies/review.tcl` runs the schematic simulations behind rows R14 to R16 of doc/design_review.rst, the
cases of the second review of the plan.

## Specs

A spec is a Tcl dict in a text file, read as data and never evaluated:

    name       TLSUM
    kind       threshold
    inputs     {A 1 B 1 C 1 K -2}
    threshold  1
    drive      1

The kinds are threshold, inverter, buffer, tap, tie, fill and decap. Only threshold takes inputs and threshold,
threshold, inverter and buffer take a drive of 1, 2 or 4, and fill and decap take their width in sites (`sites 4`).
A decap needs at least three sites, the least width that holds a gate between its contact columns. Input names are single capital letters other than Q. The
total of |weight| over the inputs may be at most 8 units, each |weight| at most 3, and at a pattern whose sum is T or
T - 1 neither bank may conduct more than 11 fingers. These are the limits that the gate study measured
(synth/limits.tcl, doc/generality.md). A spec with an unknown, missing or repeated key, a weight that is zero or not
an integer, a duplicate or reserved input name, a threshold that makes the function constant or passes the decision
limit, a weight or total past its limit or a drive outside 1, 2 and 4 is refused with a message that names the
file, the key and the reason. Every spec is read before Magic starts, so a refused spec leaves build/ as it was and nothing else is built in that
call. A build that fails later leaves the cell's previous views in build/cells/NAME/ untouched and keeps Magic's
log, whose path it prints.

## Repository

| folder | holds |
|---|---|
| specs/ | one spec per cell |
| bin/, synth/ | the synthesiser, with the template (synth/template.tcl) and sizing data (synth/sizes.tcl) |
| char/ | the characteriser |
| benches/ | the SPICE benches signoff runs, and the energy bench |
| studies/ | offline studies and the design review's cases |
| pinaccess/ | the pin-access check, OpenROAD Tcl |
| row/ | the row test: OpenROAD placement and filling, the GDS writer (KLayout Python) |
| .ci/ | the CI script, and the two-core timer of `make bench-ci` with its scratch corners |
| signoff/ | configuration, the specification's limits and the pending list |
| lef/, lib/, verilog/, spice/ | committed views, rebuilt and compared by signoff |
| doc/ | template, datasheets, studies, design review |
| tests/ | unit tests; cases/ for inputs we write, fixtures/ for files taken from elsewhere, faults/ for planted faults |

build/ holds everything generated and is never committed.
