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
| MPL, MPR, latch PMOS | SL SR VDD, SR SL VDD | 0.6/0.13 um | 2 |
| MCL, MCR, precharge | SL CLK VDD, SR CLK VDD | 0.6/0.13 um | 2 |
| MSN1, MSN2, MSP1, MSP2 | LQ = NAND(SL, LQN) | NMOS 0.9, PMOS 1.2 um | 1 |
| MRN1, MRN2, MRP1, MRP2 | LQN = NAND(SR, LQ) | NMOS 0.9, PMOS 1.2 um | 1 |
| MQN, MQP | Q = !LQN | NMOS 0.9, PMOS 1.2 um | 1 |
| MQBN, MQBP | QN = !LQ | NMOS 0.9, PMOS 1.2 um | 1 |

Every PMOS body is on VNW and every NMOS body on VSS. The sizes live in synth/sizes.tcl as fingers and multiples of
Gat.a. Only drive 1 has output sizes so far, so a threshold spec of drive 2 or 4 stops in the sizing stage with a
message.

## Layout

The cell is built from left to right as a sense half on the SL side, the bank strip, the mirrored sense half on the
SR side and the output latch. The two banks share one diffusion strip with the bridge at its centre, so BL and BR
see the same wiring and the bridge needs no wire at all.

| part | NMOS | PMOS |
|---|---|---|
| sense half | DL SR SL SR DL CLK BL CLK DL CLK BL CLK DL, 1.2 um high | VDD SR SL SR VDD CLK SL CLK VDD over the first five columns, 0.3 um high |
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
3.36 um is too close to T3, so it is not used. OpenROAD's pin-access analysis has not been run on these cells yet.

## Figures

Width and area are from `signoff run signoff/ubatl.toml` (figures TLMAJ3.area_um2 and TLSUM.area_um2), and the
device counts from its lvs items. The kit areas are read from sg13g2_stdcell_typ_1p20V_25C.lib.

| cell | width | area | devices |
|---|---|---|---|
| TLMAJ3 | 22.08 um | 111.28 um2 | 45 |
| TLSUM | 22.08 um | 111.28 um2 | 45 |
| sg13g2_dfrbpq_1 | | 48.99 um2 | |
| sg13g2_nand2_1, sg13g2_nand2_1, sg13g2_o21ai_1 (majority) | | 23.59 um2 | |

TLMAJ3 is 1.53 times the kit's register and majority netlist (72.58 um2). TLSUM has the same width as TLMAJ3,
because every threshold gate of the same bank length is drawn in the same columns.
