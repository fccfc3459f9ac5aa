# Tap-tie bench

Row cells carry no well ties. Their NWell has no label, so the PMOS bodies of a row reach the VNW rail only through
a TAP, whose ntap sits under its full-height Metal2 VNW stripe and is joined to it by a Via1 column. TAP also ties
the substrate to VSS along its VSS edge. TAP has no transistors, so a TAP whose stripe never reaches its ntap still
passes drc, lvs and lef of the cell alone. We therefore check the tie in a row.

benches/taptie.tcl builds the smallest such row, TAP, INV_X1, TAP, extracts it flat and checks the body of every
transistor:

    tclsh benches/taptie.tcl

It reads the built layouts build/cells/NAME/NAME.mag, so `make` must have run, and it works in SIGNOFF_DIR, or in
build/benches/taptie/ when run outside signoff.

## Row

The three cells are placed in a new top cell, taptie_row, with their FIXED_BBOX boundaries abutted:

| instance | cell | x (um) |
|---|---|---|
| TAP_0 | TAP | 0 |
| INV_X1_0 | INV_X1 | 0.96 |
| TAP_1 | TAP | 2.40 |

Where the cells abut, their NWell and rails merge. The row is then flattened into taptie_flat without the cells' own
labels, so that no net carries two names, and the first TAP's pin shapes get top-level port labels in the same place:
VDD and VSS on Metal1, VNW on its Metal2 stripe. ext2spice writes the flat cell as one subcircuit with these three
ports, so VNW is in the netlist even when no transistor reaches it.

Magic runs in batch with the kit's magicrc, on a script the bench writes. The script changes into the run folder
before it saves anything, because Magic's `save` with a path renames the cell.

| file in the run folder | holds |
|---|---|
| row.tcl | the Magic script |
| magic.log | Magic's output |
| taptie_row.mag | the row, three instances of the built cells |
| taptie_flat.mag, taptie_flat.ext | the flattened row and its extraction |
| taptie_flat.spice | the flat netlist that is checked |

## Figures

| figure | meaning | limit (specification) |
|---|---|---|
| tied | 1 when every sg13_lv_pmos body is on VNW's net and every sg13_lv_nmos body on VSS's, else 0 | at least 1 (tap_tied) |
| pmos_bodies | PMOS bodies checked | none |
| nmos_bodies | NMOS bodies checked | none |

When tied is 0, a comment line above the figures names each offending transistor and its body net, for example:

    # X1 sg13_lv_pmos: body on w_0_504#, expected VNW

A run that cannot judge the row prints no figure and exits 1 with a message. That happens with a missing .mag or one
without FIXED_BBOX, a TAP without its VDD, VSS or VNW label or with VNW off Metal2, a Magic failure, a missing
netlist, a netlist without one of the nets VDD, VSS and VNW, a netlist with no PMOS or no NMOS, and any line that
the parser does not know. The parser accepts comments, one `.subckt`, `.ends`, `.end`, continuation lines and
four-terminal instances of sg13_lv_pmos and sg13_lv_nmos, and nothing else.

A lost supply usually means that two supplies are joined, because Magic then keeps one name for both. With
tests/faults/vnw_joined_to_vdd.patch applied, for example, the row has no net VDD and the run fails.

Note that the row is extracted from the .mag files and follows Magic's own connectivity. A Via1 that Magic leaves out
of the GDS (a painted via under 0.20 um) would still count as a tie here, and only signoff's routed check, which
works from the GDS, would see it.

## signoff

signoff is to run the bench as the [[bench]] tap_tie with cell TAP. The figure does not depend on the corner, since
the bench simulates nothing, so the entry carries no_corners and the bench runs once. signoff hands every command
bench the extracted netlist of its cell in SIGNOFF_NETLIST and takes no figure from a bench that never reads it. We
use it as a cross-check. signoff's TAP, extracted from its GDS, must have exactly the ports VDD, VSS and VNW, or the
run fails.

## Results

These were run in this checkout after `make -s all`.

| row | command | tied | pmos_bodies | nmos_bodies | time |
|---|---|---|---|---|---|
| built cells | `tclsh benches/taptie.tcl` | 1 | 1 | 1 | 0.7 to 0.8 s |
| stripe short of the ntap | `tclsh tests/all.tcl taptie-4.4` | 0, X1 body on w_0_504# | 1 | 1 | |
| VNW joined to VDD | `tclsh tests/all.tcl taptie-4.5` | no figure, no net VDD | | | |

The stripe case is the deliberate test bug tests/cases/taptie/stripe_short.patch. Test taptie-4.4 copies synth/,
bin/ and specs/ to build/tests/taptie_planted/, applies the patch there, rebuilds TAP and INV_X1 into that folder and
runs the bench on them. The patched TAP still builds. Its stripe ends Mn.b below the Via1 column, so the NWell, the
ntap and the Via1 form a net of their own, and the inverter's PMOS body lands on it.
