# Threshold gates

A threshold gate is a sense amplifier with a bank of NMOS fingers under each side, followed by an SR latch. While
CLK is low, SL and SR are precharged to VDD. When CLK rises, both sides discharge through their footers and banks,
and the side whose bank conducts more falls first. The input bank sits under SL, so SL falls and Q goes to 1 exactly
when the weighted sum of the inputs reaches the threshold T. The NAND2 latch holds the decision through the next
precharge, so to timing tools every gate is a rising-edge flip-flop.

## Circuit

The synthesiser sizes every gate from its spec. A weight w is 2|w| fingers of finger_width (0.3 um) at twice the
least gate length, in the input bank when w is positive and in the threshold bank when it is negative. The constant
2T - 1 is a set of VDD-gated fingers in the threshold bank, or 1 - 2T of them in the input bank when T is zero or
less, so one bank always conducts and no pattern can tie. The smaller bank is padded with VSS-gated fingers to the
same count. Within a bank the fingers run from the bridge outward: VDD-gated first, then the inputs in spec order,
then the padding.

| device | nets (d g s) | size | fingers |
|---|---|---|---|
| MBL*, MBR* | BL or BR, gate net, VSS | 0.3/0.26 um each | one a device |
| MX, bridge | BL VDD BR | 0.3/0.13 um | 1 |
| MFL, MFR, footers | DL CLK BL, DR CLK BR | 4.8/0.13 um | 4 |
| MNL, MNR, latch NMOS | SL SR DL, SR SL DR | 2.4/0.13 um | 2 |
| MPL, MPR, latch PMOS | SL SR VDD, SR SL VDD | 1.2/0.13 um | 2 |
| MCL, MCR, precharge | SL CLK VDD, SR CLK VDD | 1.2/0.13 um | 2 |
| MSN1, MSN2, MSP1, MSP2 | LQ = NAND(SL, LQN) | NMOS 0.9, PMOS 1.2 um | 1 |
| MRN1, MRN2, MRP1, MRP2 | LQN = NAND(SR, LQ) | NMOS 0.9, PMOS 1.2 um | 1 |
| MQN, MQP | Q = !LQN | NMOS 0.9, PMOS 1.2 um | 1 |
| MQBN, MQBP | QN = !LQ | NMOS 0.9, PMOS 1.2 um | 1 |

Every PMOS body is on VNW and every NMOS body on VSS. The sizes live in synth/sizes.tcl as fingers and multiples of
Gat.a. Only drive 1 has output sizes so far, so a threshold spec of drive 2 or 4 stops in the sizing stage with a
message.

## Sense PMOS

SL and SR cross the whole bank strip, so their wiring grows with the bank. In the extracted GEN_WIDE (14 fingers a
bank, doc/generality.md) each carries about 9 fF, 4.5 fF of it to CLK, against 2.3 fF from CLK in TLMAJ3. With the
first sizing, two precharge fingers of 0.3 um a side, the node that fell in the previous cycle did not reach VDD
within CLK low and the gate repeated its last decision (design review R22). The sizing stage therefore takes the
latch PMOS and precharge from the sense_p table in synth/sizes.tcl by the larger bank's finger count. The table has
one row so far. Every bank up to 16 fingers, which the fan-in limit of 8 allows at most, gets two fingers of 0.6 um
a side for each, and a bank past the table has no size and stops the build. The latch PMOS and precharge share one
diffusion strip, so they have the same finger width. The cell width does not change.

The row was chosen with studies/precharge.tcl, which adds devices in parallel to both the extracted and the
schematic netlist of a gate and runs the truth-table bench on them. The runs below were made on the cells of the
first sizing (commit 277ae73, rebuilt in a separate work tree), with CLK low at the corner's clk_low_ps. Each cell
gives the margins at T and T - 1 in mV and margin_ratio, or the error count where the table was wrong.

| change | GEN_W3 slow | GEN_WIDE slow | GEN_FANIN slow | TLSUM typ | TLSUM slow | TLMAJ3 typ |
|---|---|---|---|---|---|---|
| nothing (first sizing) | 1 error | 14 errors | 7 errors | 69.6, 72.5, 0.77 | 49.8, 59.2, 0.94 | 157.2, 362.8, 0.92 |
| CLK coupling to SL and SR removed | 86.7, 2.5, 0.03 | 83.0, 8.0, 0.09 | 2 errors | 108.4, 34.6, 0.37 | 71.4, 25.9, 0.41 | 192.0, 280.1, 0.71 |
| one more precharge of 0.3 um a side (0.9 um) | 54.8, 60.1, 0.95 | 50.1, 63.1, 1.01 | 32.5, 36.0, 1.13 | 95.6, 76.4, 1.00 | 58.6, 55.8, 0.96 | 176.1, 369.4, 1.04 |
| one more precharge of 0.6 um a side (1.2 um) | 82.4, 81.5, 1.44 | 76.3, 82.5, 1.48 | 65.7, 53.1, 2.06 | 126.2, 80.7, 1.01 | 70.3, 65.3, 1.01 | 183.4, 377.2, 1.10 |
| as above, and latch PMOS 1.2 um a side (the built sizing) | 71.7, 76.0, 1.13 | 66.6, 77.3, 1.16 | 49.9, 48.1, 1.28 | 112.3, 83.8, 1.00 | 66.2, 62.0, 1.01 | 185.2, 385.8, 1.07 |
| an equaliser of 0.6 um, SL to SR, gate CLK | 95.1, 91.3, 1.74 | 83.1, 91.8, 1.79 | 76.1, 72.6, 3.46 | 109.0, 73.2, 1.00 | 67.5, 60.2, 1.01 | 180.2, 366.0, 1.08 |

Each cell is one run of `tclsh studies/precharge.tcl NAME SPEC EXTRACTED SCHEMATIC CORNER VARIANT` with the variants
base, nocouple, pre0.3, pre0.6, pre0.6+lat0.6 and eq0.6, slow being slow_1p08V_125C and typ typ_1p20V_25C.

Taking CLK's coupling out does not help. The gates then fail at T - 1 instead, so the track plan is kept as it is.
A third precharge finger's worth (0.9 um a side) met every row but left GEN_FANIN 32.5 mV at sum = T. Doubling the
precharge to 1.2 um a side, or adding an equaliser of 0.6 um between SL and SR, met every row with 48 mV or more.
We took the doubled precharge, with the latch PMOS at the same finger width, because it needs no new column in the
sense half. An equaliser needs a PMOS contact on SR at the inner column, where CLK lands and rises to its pin, so it
is not built. Note that a stronger precharge lowers the schematic margins of the larger gates, so their
margin_ratio stands above 1.

## Layout

The cell is built from left to right as a sense half on the SL side, the bank strip, the mirrored sense half on the
SR side and the output latch. The two banks share one diffusion strip with the bridge at its centre, so BL and BR
see the same wiring and the bridge needs no wire at all.

| part | NMOS | PMOS |
|---|---|---|
| sense half | DL SR SL SR DL CLK BL CLK DL CLK BL CLK DL, 1.2 um high | VDD SR SL SR VDD CLK SL CLK VDD over the first five columns, 0.6 um high |
| bank strip | left fingers, BL, bridge, BR, right fingers, 0.3 um high | none |
| output latch | QN LQ VSS, LQ SL LQN VSS LQ SR LQN, VSS LQN Q | QN LQ VDD SL LQ LQN VDD LQ LQN SR VDD LQN Q |

Over the NMOS, two Metal2 straps join BL (on the bank contacts) and DL. Nets that cross the cell ride three Metal2
tracks in the band between the rows, each terminal reaching its track on a vertical Metal1 stub.

| track | y | nets |
|---|---|---|
| T1 | 2.10 um | SL, then LQN inside the output latch |
| T2 | 2.52 um | CLK across the bank, then LQ inside the output latch |
| T3 | 2.94 um | SR |

The lowest track is the first Metal1 track height whose via clears the sense NMOS by M1.b. CLK rides the middle
track, so SL and SR couple to it alike. In the netlist that `signoff extract signoff/ubatl.toml TLMAJ3` writes, CLK
couples 2.33 fF to SL and 2.25 fF to SR, and TLSUM's figures are the same. A first layout had CLK on T3 beside SR.
Its extraction gave 2.28 fF from CLK to SR against 0.24 fF to SL, and in a scratch ngspice run at tt, 1.2 V the CLK
edge pushed SR up enough that the gate decided 100 and 010 wrongly. That layout is not kept. A latch or footer gate
group shares one poly strap and one poly contact, placed over a column that has no stub in the band. In the output
latch each gate has its own contact on its track, so a gate beside a stub is spaced wider than Cnt.f to keep M1.b
between the two via pads.

VDD-gated fingers and the bridge run their poly up to a contact under the VDD rail. A VSS-gated finger has its
contact just above the bank, leaning toward its VSS column as far as the next poly allows, and joined to that column
on Metal1.

## Pins

| pin | shape | Metal2 tracks at the pin rows |
|---|---|---|
| inputs | Metal1 over each input's fingers, 0.71 um high, with a poly strap and contact under it | 2 for a weight of 1 |
| CLK | Metal1 from the CLK track up over the sense half's inner columns, widened onto a track | 1 |
| Q, QN | the output column from the NMOS drain to the PMOS drain, centred on a track and widened for Via1 | 1 |

SL and SR also carry a plain Metal2 label at the middle of their tracks, no port and no LEF pin, so the extracted
netlist keeps the names xdut.sl and xdut.sr that the truth-table bench probes, also under a planted layout fault.

The pin rows are the Metal1 tracks at 3.78 and 4.20 um, the ones whose Via1 keeps Mn.b from the top track. The row at
3.36 um is too close to T3, so it is not used. In OpenROAD's pin-access analysis (`make pinaccess`, doc/pinaccess.md)
every pin of both gates has 4 on-grid points or more: an input of weight 1 has 4 on 2 Metal2 tracks, A of TLMAJ3 and
TLSUM 6 on 3, K of TLSUM 10 on 5, CLK 22 on 20, Q 9 and QN 4, each on one track.

## Figures

Width and area are from `signoff run signoff/ubatl.toml` (figures TLMAJ3.area_um2, TLSUM.area_um2 and
TLDFF.area_um2), and the device counts from its lvs items. The kit areas are read from
sg13g2_stdcell_typ_1p20V_25C.lib.

| cell | width | area | devices |
|---|---|---|---|
| TLMAJ3 | 22.08 um | 111.28 um2 | 45 |
| TLSUM | 22.08 um | 111.28 um2 | 45 |
| TLDFF | 17.28 um | 87.09 um2 | 37 |
| sg13g2_dfrbpq_1 | | 48.99 um2 | |
| sg13g2_nand2_1, sg13g2_nand2_1, sg13g2_o21ai_1 (majority) | | 23.59 um2 | |

TLMAJ3 is 1.53 times the kit's register and majority netlist (72.58 um2). TLSUM has the same width as TLMAJ3,
because every threshold gate of the same bank length is drawn in the same columns. TLDFF has two fingers a bank
against six, so it is 4.8 um narrower, and it is 1.78 times the kit's register alone. The TLDFF figures are from
`signoff run signoff/ubatl.toml --only drc,lvs,lef,pex,original,abutment,logic,liberty,arcs,spec,rebuilt -j 6` on
2026-12-21.

## Timing

Every gate is characterised as a flip-flop (doc/characterisation.md), and doc/timing.md has every pattern's CLK
to Q, the arcs' patterns, the setup and hold of each input and the pulse widths at both corners, from `make lib`.
CLK's max_transition is 0.15 ns, and its pulse widths are tables over CLK slew up to it. At the middle grid point
(0.05 ns CLK slew, 6 fF), typ being typ_1p20V_25C and slow slow_1p08V_125C:

| figure | TLMAJ3 typ | TLMAJ3 slow | TLSUM typ | TLSUM slow | TLDFF typ | TLDFF slow |
|---|---|---|---|---|---|---|
| CLK to Q rise, fastest to slowest pattern | 250.8 to 289.4 ps | 402.8 to 471.3 ps | 243.1 to 325.7 ps | 392.4 to 540.9 ps | 316.3 ps | 523.5 ps |
| CLK to Q fall, fastest to slowest pattern | 217.1 to 223.6 ps | 358.8 to 366.7 ps | 177.3 to 392.4 ps | 285.0 to 670.2 ps | 383.9 ps | 651.5 ps |
| setup, worst input, edge and side state | 34.4 ps | 34.4 ps | 53.1 ps | 56.2 ps | 31.2 ps | 34.4 ps |
| hold, worst input, edge and side state | 140.6 ps | 225.0 ps | 203.1 ps | 331.2 ps | 196.9 ps | 315.6 ps |
| CLK high at 0.02, 0.05 and 0.15 ns of CLK slew | 264.7, 310.9, 366.7 ps | 432.4, 483.6, 491.6 ps | 318.9, 303.3, 401.6 ps | 566.4, 544.5, 564.5 ps | 319.6, 337.1, 473.9 ps | 567.0, 575.2, 682.0 ps |
| CLK low at the same slews | 160, 180, 300 ps | 230, 250, 380 ps | 250, 250, 310 ps | 370, 370, 390 ps | 140, 170, 280 ps | 200, 230, 340 ps |
| zero-offset table right from | 150 ps | 220 ps | 150 ps | 220 ps | 130 ps | 180 ps |
| joint excess, worst edge | 18.8 ps | 25.0 ps | 28.1 ps | 40.6 ps | none, one input | none, one input |

The figures are from `make lib` on 2026-12-21. TLDFF's D decides alone, so its setup and hold have no side state,
and each of its output edges has one pattern. Its clearing edge is slow (QN rises 464.6 ps after CLK at typ and
784.0 ps at slow), because at D = 0 no input finger conducts and SL discharges only through the bridge, so the
amplifier resolves on a small difference. TLSUM's 0000 is the same case and just as slow.

The hold times are long because the disturbance that counts is 1% of CLK to Q, and a data edge while the amplifier
is still resolving a sum near T slows it that much. They follow the pattern's delay, not its schematic margin. The
longest is TLSUM's hold on a falling A, B or C with the other three low (203.1 ps at typ and 331.2 ps at slow),
where 1000 and its like are the slowest patterns that set the gate, twice the 100.0 and 165.6 ps with the other
three high. TLDFF's hold on a falling D (196.9 and 315.6 ps) is also longer than the fastest output edge of TLSUM
(QN falling, 169.5 and 272.6 ps), so a TLSUM output into the D of a TLDFF needs added delay to meet hold.
Whether a block meets hold with the 50 ps of clock uncertainty is for the block's timing run.

## Energy

The amplifier precharges and decides on every cycle, so a gate draws more than half of a toggling cycle's energy
in a cycle in which Q holds, and the clock driver spends C VDD^2 on the CLK pin on every cycle. The Liberty files
put the toggling cycle on Q and the holding cycle on CLK, under a condition that is false whenever Q toggles
(doc/characterisation.md, Internal energy).

The table is from `tclsh benches/energy.tcl` in this checkout on 2026-12-20, after `make lib`, with 6 fF on Q and QN
and a CLK slew of 0.05 ns. The ngspice columns are the mean energy from VDD and VNW of the extracted gate over a run
that toggles Q on every cycle through every setting and clearing pattern, and over a run that holds every pattern
for a second cycle, with a clock period of 2 ns at typ_1p20V_25C and 3 ns at slow_1p08V_125C. The OpenSTA columns
are report_power of one instance at the same period, loads and CLK slew, times the period, with the activities of
one toggling or one holding cycle. The CLK pin's capacitance is the Liberty file's, and its C VDD^2 is drawn from
the clock driver's supply, not the gate's.

| cell | corner | toggling, ngspice | toggling, OpenSTA | holding, ngspice | holding, OpenSTA | CLK pin | CLK C VDD^2 |
|---|---|---|---|---|---|---|---|
| TLMAJ3 | typ_1p20V_25C | 74.2 fJ | 75.1 fJ | 41.2 fJ | 41.5 fJ | 26.63 fF | 38.3 fJ |
| TLMAJ3 | slow_1p08V_125C | 60.9 fJ | 61.7 fJ | 34.3 fJ | 34.5 fJ | 25.75 fF | 30.0 fJ |
| TLSUM | typ_1p20V_25C | 72.9 fJ | 73.5 fJ | 40.2 fJ | 40.4 fJ | 26.64 fF | 38.4 fJ |
| TLSUM | slow_1p08V_125C | 59.8 fJ | 60.0 fJ | 33.4 fJ | 33.6 fJ | 25.68 fF | 29.9 fJ |
| TLDFF | typ_1p20V_25C | 70.6 fJ | 70.7 fJ | 37.6 fJ | 38.0 fJ | 23.14 fF | 33.3 fJ |
| TLDFF | slow_1p08V_125C | 57.5 fJ | 57.7 fJ | 30.8 fJ | 31.3 fJ | 22.18 fF | 25.9 fJ |

The TLDFF rows are from `tclsh benches/energy.tcl TLDFF` on 2026-12-21, after `make lib`, with the same settings.

tests/energy.test (energy-3.1) holds every OpenSTA figure within 10% of its ngspice figure. Before the CLK table
was added, OpenSTA gave 0.003 fJ for TLMAJ3's holding cycle at typ_1p20V_25C. The spread of each cycle's energy over
the patterns is in doc/timing.md (TLSUM's holding cycle 37.1 to 44.6 fJ at typ_1p20V_25C).

Note that OpenSTA evaluates the CLK table's condition from the static probabilities of Q and the inputs, and with
propagated activities it takes Q and the next state as independent. With both at a duty of one half it counts the
holding energy on half the cycles, whatever the toggle rate, so a block whose gates toggle on fewer than half the
cycles gets too little holding energy and one that toggles more gets too much. The figures above set the
activities of one cycle explicitly.
