# FILL and DECAP

Our row cells keep their PMOS close to their side edges and rely on the cell next door to carry the NWell on, so
every site of a placed row must hold a cell. An empty site leaves a notch in the NWell and the pSD strip, and the
kit's DRC marks it (NW.b1, NW.c, NW.a). FILL and DECAP close those gaps. Both are built from specs like every other
cell, and both are physical cells with no logic: no signal pin, no timing, and a Liberty entry that only carries
area and leakage.

A fill or decap spec gives its width in sites:

```
name   DECAP_4
kind   decap
sites  4
```

## FILL

FILL_1, FILL_2, FILL_4 and FILL_8 draw the template's frame across their sites and nothing else: the VDD and VSS
rails on Metal1, the NWell from y = 2.52 um to the top edge, and the pSD strip over it, all to both side edges.
They have no devices, so any run of empty sites can be filled with them and they abut anything in any flip. Any
other width builds too (tests/cases/synth/fill_16.spec).

## DECAP

A DECAP is a pair of MOS capacitors between the rails, laid out like the TIE with both outputs on the rails:

| device | drain and source | gate | body | W | L in DECAP_4 | L in DECAP_8 |
|---|---|---|---|---|---|---|
| MN, sg13_lv_nmos | VSS | VDD | VSS | 1.5 um | 0.78 um | 2.73 um |
| MP, sg13_lv_pmos | VDD | VSS | VNW | 1.5 um | 0.78 um | 2.73 um |

Both channels are inverted at any supply above the thresholds, so both gates count. The widths come from the sizing
data (five fingers each), and the gate length is the longest multiple of Gat.a that fits between the two contact
columns of the cell's width, so a decap needs at least three sites. The NMOS gate contact sits above the NMOS and
reaches VDD through the right-hand contact column, and the PMOS gate contact sits below the PMOS and reaches VSS
through the left-hand one. Every Metal1 shape apart from the rails stays inside the contact columns, 0.28 um from
the side edges, so no neighbour's Metal1 comes within M1.b of it. The kit's own decaps run Metal1 from the rails
close to their side edges, which signoff's block deck notes.

The PMOS body is the NWell, tied to VNW by the row's TAPs like every other row cell. At a reduced supply with
forward bias the PMOS channel still sits at VDD, so the bias moves the decap's capacitance only through the PMOS
threshold.

## Datasheet

Capacitance is the decap bench's (below). Leakage is the characteriser's, from VDD and VNW at one operating point,
and is mostly gate tunnelling. The figures are from `signoff run -j 8 signoff/ubatl.toml` and `make lib` in this
checkout on 2026-12-21.

| cell | sites | width, um | area, um2 | corner | capacitance, fF | limit, fF | leakage, pW |
|---|---|---|---|---|---|---|---|
| DECAP_4 | 4 | 1.92 | 9.6768 | typ_1p20V_25C | 29.01 | at least 25 | 811.6 |
| DECAP_4 | 4 | 1.92 | 9.6768 | slow_1p08V_125C | 27.60 | at least 25 | 194.0 |
| DECAP_8 | 8 | 3.84 | 19.3536 | typ_1p20V_25C | 102.0 | at least 90 | 2617.9 |
| DECAP_8 | 8 | 3.84 | 19.3536 | slow_1p08V_125C | 96.89 | at least 90 | 647.8 |
| FILL_1 | 1 | 0.48 | 2.4192 | both | none | | 0 |
| FILL_2 | 2 | 0.96 | 4.8384 | both | none | | 0 |
| FILL_4 | 4 | 1.92 | 9.6768 | both | none | | 0 |
| FILL_8 | 8 | 3.84 | 19.3536 | both | none | | 0 |

The limits are the [[spec]] rows DECAP_4_cap and DECAP_8_cap in signoff/ubatl.limits.toml, which hold at every
corner of the library. The reduced-supply corners are not characterised yet (signoff/pending).

## Decap bench

A DECAP has no logic, so signoff's logic and arcs checks have nothing to simulate, and the decap bench stands in
for them. `tclsh benches/decap.tcl CELL` runs under signoff at each corner on the extracted netlist. VDD carries a
1 V AC source on its DC level, VNW is held at its bias and VSS is a 0 V source, and the capacitance is the
reactive current into VSS at 100 MHz over 2 pi f:

    C = Im(I(VSS)) / (2 pi f)

A capacitance from VDD to VNW alone therefore counts for nothing (decap-1.3). The device model is quasi-static, so
the figure does not depend on the frequency: DECAP_8 at typ_1p20V_25C read 101.957 fF at 10 MHz, 100 MHz, 1 GHz and
3 GHz alike (one run of decap::simulate with each frequency). The channel resistance that a real long gate puts in
series is therefore not in the figure.

The bench was checked once against a second simulation and a hand calculation (tests/decap.test):

| check | result |
|---|---|
| 10 fF capacitor with 1 Mohm beside it, AC | 10.00 fF (decap-1.1) |
| the same, 10 mV supply step, charge into VSS less the leakage | 10.00 fF within 1% (decap-1.2) |
| DECAP_4, supply step against AC, both corners | within 1%: 29.02 against 29.01 fF at typ, 27.60 against 27.60 fF at slow |
| DECAP_4 against its gate oxide, Cox W L from the kit's toxo (2.24 nm NMOS, 1.97 nm PMOS) | 29.01 fF against 38.5 fF, ratio 0.75, held between 0.6 and 1.0 (decap-2.2) |

The simulated value lies under the oxide's because the inverted channel sits a little below the oxide and the
poly gate depletes.

## Row test

`make row` places one row of our row cells with OpenROAD, with gaps of every width from 1 to 9 sites, fills the
gaps with `filler_placement`, writes the filled row to GDS from the cells' own GDS and runs the kit's KLayout DRC
on it. Every cell stands between two TAPs, so each device lies within the latch-up distance of a tie, and the cells
repeat until every gap width has appeared:

| cell | TAP | INV_X1 | TAP | TIE | TAP | TLMAJ3 | TAP | TLSUM | TAP | INV_X1 | TAP |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gap after it, sites | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 1 | |

The test runs twice, with the block flow's filler list and with FILL alone. The report of each run is
build/row/NAME/report.md. The test fails when a site holds no cell or two, or when the DRC finds a marker, and it
cannot pass when OpenROAD, the GDS writer or the DRC fails or its report is missing or garbled.

| run | fillers | gaps 1, 2, 3 | gaps 4 to 7 | gaps 8, 9 | DRC markers |
|---|---|---|---|---|---|
| build/row/flow | FILL_1 FILL_2 DECAP_4 DECAP_8 | FILL_1, FILL_2, FILL_2 + FILL_1 | DECAP_4 and FILL | DECAP_8, DECAP_8 + FILL_1 | 0 |
| build/row/fill | FILL_1 FILL_2 FILL_4 FILL_8 | FILL_1, FILL_2, FILL_2 + FILL_1 | FILL_4 and smaller | FILL_8, FILL_8 + FILL_1 | 0 |

The DRC runs the main and the extra rules with `--no_density`, so the density rules are left out. They judge the
metal and poly cover of a finished layout with its fill, which a 76 um row of cells does not have. The same row with
its fillers taken out (build/row/flow/row.txt without its FILLER lines, through row/gds.py and the kit's DRC, one run
on 2026-12-21) gave 17 markers, NW.b1 5, NW.c 4 and LU.a 8, which is the failure of design review R39.

DECAP_3 and DECAP_5, built from specs outside specs/, filled the same row with FILL_1 and FILL_2 and gave no marker
either (one run on 2026-12-21 of `tclsh row/run.tcl -cells DIR -fillers "DECAP_16 DECAP_5 DECAP_3 FILL_2 FILL_1"`
with those cells built into DIR by `bin/tlsynth`). That run is not part of CI.

## Filler masters in the flow

OpenROAD-flow-scripts fills the rows in its fillcell step with `filler_placement $FILL_CELLS`, where the platform's
config.mk names the masters. The kit's platform lists sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4 and
sg13g2_decap_8. Ours are listed the same way, `FILL_CELLS = FILL_1 FILL_2 DECAP_4 DECAP_8` in our Makefile, and
the block's platform takes that value. `filler_placement` fills a gap with the widest master that fits, and of two
masters of the same width it takes the one listed first: with FILL_8 listed before DECAP_8 and DECAP_4 before
FILL_4, the same row got FILL_8 and DECAP_4 and no DECAP_8 or FILL_4. A block that must not leak through gate oxide lists the four FILL cells in its place.

## Views

| view | FILL | DECAP |
|---|---|---|
| LEF | CLASS CORE SPACER, pins VDD, VSS and VNW | same |
| Liberty | area, cell_footprint "fill", leakage 0, dont_touch, dont_use, is_filler_cell, pg_pins | cell_footprint "decap", measured leakage, is_decap_cell |
| Verilog | a module with the supplies under USE_POWER_PINS and no logic | same |
| schematic | an empty subcircuit | the two devices above |

signoff judges both as row cells: drc between TAPs, lvs, lef, pex, original (which compares nothing for a cell with
no device) and abutment against every other row cell in every flip. DECAP's [[cell]] entries name the decap bench
in place of logic and arcs.
