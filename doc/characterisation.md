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

| table | index_1 | index_2 |
|---|---|---|
| delay and slew | input slew 0.01, 0.04, 0.15, 0.5, 1.5 ns | load 0.001, 0.004, 0.012, 0.035, 0.1 pF |
| internal energy | the same | the same |

The threshold gates are not in these files yet. They are flip-flops to every tool and need the sequential
characterisation, and until then their liberty and arcs items stand in signoff/pending. TAP has no signal pin and
no Liberty cell, which signoff notes.

## Verilog

`char/verilog.tcl` writes a model for every spec. The function comes from the spec. The specify delays come from
the typical Liberty file that was just written, read back with our own reader, and are the middle entries of the
cell_rise and cell_fall tables (0.15 ns input slew, 12 fF load). Power pins are ports only under
`ifdef USE_POWER_PINS`. A threshold gate's model is a register that takes the weighted sum of its inputs against T at
the rising CLK edge. It has no specify block until the gate has a Liberty cell.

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

TIE's leakage is the one figure that signoff does not simulate again, because TIE has no arc. tests/char.test
(char-7.1) checks it against a second simulation, a 20 ns transient from the held state averaged over its last
10 ns: 26.93 pW against 26.92 pW in the typical Liberty.

TIE's leakage falls from typ to slow although the temperature rises. Both of its transistors are on with no voltage
across their channels, so what remains is mostly gate tunnelling, which depends on the gate voltage far more than on
temperature, and the slow corner runs at 1.08 V. We have not separated the parts further.
