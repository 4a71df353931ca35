# gleam-link

gleam-link is a hard-macro optical receiver front end for a microcontroller's infrared link, on
SKY130 (sky130A, transistor level, 1.62 to 1.98 V, -40 to 85 C). A photodiode current enters at
IIN and a single-ended voltage leaves at OUT into a 200 fF next-stage load. The signal path is a
shunt-feedback NMOS TIA, a source-degenerated PMOS post-amplifier loaded by a gyrator-C active
inductor, and a low-threshold source follower. A beta-multiplier bias with a gated start-up feeds
every block, and PD powers every branch down between bursts. A small sequencer, gl_seq
(SystemVerilog), raises READY a set number of clock cycles after PD falls, and a Python model,
fitted at each corner from block runs, gives the receiver's response, noise and eye as equations.
The datasheet, `doc/datasheet.md`, has the pins, the operating conditions, every result with the
run that made it, the main curves and how to set the sequencer's COUNT.

```
               gl_tia                  gl_postamp                         gl_buffer
 photodiode  +--------------+     +-------------------------------+     +-------------+
 Ipd||0.5 pF | PMOS load    |     | PD switch, Rs to VDD          |     | lvt SF      |
 --50 Ohm--> IIN -CS- TOUT ----> PMOS CS --+-- VPOST ---------------> gate    OUT ------> OUT
             |  \_ Rf _/    |     |         |  sink, divider k=3/5  |     | NB tail,    |  200 fF
             | source <- VLS|     |  M1 (gate k VPOST) -> Y -> M2  |     | degenerated |
             | sink <- NB   |     |  Y: R_Y, C_Y, I_Y from VTUNE   |     +-------------+
             +--------------+     +-------------------------------+
 gl_replica: a quarter-size copy of the TIA's DC path and the whole post-amp; its loop sets VLS
 gl_bias: beta multiplier (eight cores), start-up gated by PD, PDB, filtered NB and PB lines
```

Light pulls current out of IIN (photodiode cathode at IIN, anode at VSS), so TOUT rises and VPOST
and OUT fall. Every figure below holds at the nominal VTUNE of 0.9 V.

The DC point is held at every corner by a replica loop. A level shift at IIN (a fixed, degenerated
NMOS sink from NB and a degenerated PMOS source from VLS) moves TOUT to where the post-amp needs it.
gl_replica copies the TIA's DC path and the whole post-amp at a quarter of their size, from the
same single-finger units, and holds its own M2's current at 1.6 NB units by integrating the error
on its loop node. The main TIA's source gates take that node through 9 kOhm and about 2 pF of MOS
gate capacitance in gl_dcr, and the I_Y mirror line PG carries about 1.4 pF of gate capacitance to
VDD, so that less of the replica's and the reference's noise reaches the input. In power-down VLS
rests at VSS and both level-shift sources are switched off; at wake a level detector on NB releases
VLS once NB is within 0.1 to 0.2 V of its final value, and the replica's own excess current slews
it up.

Light moves the main path off the replica's point, so gl_dcr compares TOUT with the replica's own
TOUT (RT) and gives the light's current back to IIN through a light source of its own, driven by a
two-stage transconductor with a Miller capacitor. It rests off in the dark: its 3:1 pair makes it
act only once TOUT stands well above RT (about 10 to 14 uA of light; on 20 uA it returns 6.3 to
10.2 uA), more than four sigma of the offsets, so that no dark receiver's operating point, and none
of the dark rows, depends on it. In its slow mode the loop's crossing, the signal path's low
corner, lies at 11 to 59 kHz; PD or a bias that is still down sets a fast mode, which a
level detector on the loop's own error ends. The 7-sigma link count takes its noise from .noise runs
at the pattern's two levels, since ngspice's devices are silent in transient.

## Results

The figures come from one run of `.ci/run` on a clean clone of 655c21b (`make test` draws every
block and the macro, then runs `signoff run` on `signoff/gleam-link.toml`, `signoff/crossing.toml`
and `signoff/core.toml`); the tables are printed from that run's `build/signoff/` by `python3
doc/table.py`. "transistors" means all six blocks as extracted from their drawn layout (capacitance
only) with the wiring between them extracted from the drawn leaf gl_wires, under the top gl_rx's
schematic (values.csv names such a netlist "configured"); "model" means the Python model fitted at
that corner from block runs of the same netlists. Rows with 30 mismatch samples give the worst
sample at each corner, the others the nominal run, and a row with several points (VTUNE ends, light
levels) its worst point; "none" is a run that gave no figure (a wake that does not settle). The
replica loop's phase margin, the rewake and the rows from the saturation margins on are the
project's; the other limits are the specification's.

| row | limit | on | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 MHz (dBOhm), lowest of 30 samples | >= 66 | transistors | 71.09 | 73.33 | 72.07 | 69.70 | 70.27 |
| -3 dB bandwidth (MHz), lowest of 30 samples | >= 250 | transistors | 639.63 | 542.71 | 606.86 | 587.41 | 659.18 |
| -3 dB bandwidth at typical (MHz), stretch | >= 350 | transistors | 681.8 |  |  |  |  |
| Peaking (dB), highest of 30 samples | <= 1.5 | transistors | 0.169 | 0.193 | 0.409 | 0.152 | 0.179 |
| Input noise to 250 MHz (nA rms) | <= 120 | transistors | 89.59 | 72.33 | 88.48 | 97.84 | 88.88 |
| Active power (mW) | <= 6.5 at tt | transistors | 5.84 |  |  |  |  |
| Power-down current (uA) | <= 5 at ff | transistors |  |  |  | 0.0559 |  |
| Wake (ns), longest of 30 samples | <= 400 | transistors | 227.06 | 234.14 | 271.52 | 280.46 | 185.85 |
| VPOST, dark (V), lowest of 30 samples | >= 0.9 at ss | transistors |  | 1.21 |  |  |  |
| Output offset, sigma of 30 samples (mV) | reported | transistors | 11.13 |  |  |  |  |
| Bit errors, PRBS7 400 Mb/s | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors, 30 samples | 0 at tt | transistors | 0 |  |  |  |  |
| TIA loop phase margin (deg) | >= 45 | transistors | 78.46 | 75.43 | 72.77 | 86.09 | 83.26 |
| Replica loop phase margin (deg) | >= 45 | transistors | 80.06 | 78.01 | 80.14 | 97.41 | 82.50 |
| Start-up after the supply ramp (ns) | <= 400 | transistors | 5.21 | 0 | 4.13 | 8.36 | 3.48 |
| Wake after PD high 5, 40 or 150 ns (ns), longest | <= 400 | transistors | 215.22 | 223.4 | 259.52 | 265.92 | 139.19 |
| Gyrator M1 saturation margin (mV) | >= 50 | transistors | 89.04 | 86.27 | 95.62 | 84.08 | 79.11 |
| Post-amplifier saturation margin (mV) | >= 50 | transistors | 337.65 | 128.52 | 173.73 | 515.42 | 502.63 |
| Buffer tail saturation margin (mV) | >= 50 | transistors | 216.38 | 317.87 | 149.96 | 110.31 | 295.71 |
| Input noise at ff, 1.62 V, 85 C (nA rms) | <= 120 | transistors |  |  |  | 111.17 |  |
| Model bandwidth against the transistors (%) | <= 15 | model | 0.611 | 2.08 | 2.45 | 9.16 | 3.72 |
| Model eye opening, PRBS7 400 Mb/s, 10 uA pp (%), stretch | >= 60 | model | 98.11 | 98.08 | 86.95 | 97.72 | 97.95 |
| Buffer output pole with its load (MHz) | >= 1500 | model | 3501 | 3100 | 2867 | 3912 | 4365 |
| Transimpedance at 1 MHz on 5 uA, the pattern's mean (dBOhm) | >= 66 | transistors | 73.70 | 77.80 | 74.93 | 71.00 | 72.51 |
| -3 dB bandwidth on 5 uA (MHz) | >= 250 | transistors | 645.22 | 529.03 | 604.99 | 603.87 | 675.89 |
| Peaking on 5 uA (dB) | <= 1.5 | transistors | 0.188 | 0.211 | 0.216 | 0.108 | 0.19 |
| Input noise to 250 MHz on 5 uA (nA rms) | <= 120 | transistors | 88.36 | 70.68 | 87.09 | 96.87 | 87.99 |
| M2 at the 1 level over its dark current | >= 0.5 | transistors | 0.521 | 0.221 | 0.507 | 0.706 | 0.535 |
| Bit errors on 0 and 20 uA of ambient light, worst | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors on 50 uA of ambient light | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors at 100 uA pp | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors on 50 uA, 30 samples | 0 at tt | transistors | 0 |  |  |  |  |
| Wake with 50 uA of ambient light (ns) | <= 400 | transistors | none | none | none | none | none |
| Wake after 5 ns of PD with 50 uA (ns) | <= 400 | transistors | none | none | none | none | none |
| Start-up with 50 uA (ns) | <= 400 | transistors | none | none | none | none | none |
| Light loop phase margin, slow mode, 20 and 50 uA (deg) | >= 45 | transistors | 88.03 | 89.23 | 87.90 | 85.95 | 88.39 |
| Light loop phase margin, fast mode, 50 uA (deg) | >= 45 | transistors | 120.53 | 132.42 | 119.32 | 107.6 | 122 |
| M1 margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 55.52 | 43.76 | 60.10 | 55.60 | 47.07 |
| Post-amplifier margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 302.29 | 96.83 | 137.63 | 487.2 | 470.35 |
| Buffer tail margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 188.17 | 283.16 | 120.05 | 89.01 | 269.43 |
| Input noise at ff, 1.62 V, 85 C, VTUNE 0.6 and 1.2 V (nA rms) | <= 120 | transistors |  |  |  | 111.67 |  |
| Wake at VTUNE 0.6 and 1.2 V, longest (ns) | <= 400 | transistors | 234.32 | 239.01 | 275.8 | 272.81 | 198.42 |
| Wake at ff, VTUNE 0.6 V, longest of 30 samples (ns) | <= 400 | transistors |  |  |  | 304.29 |  |
| Supply gain OUT/VDD at 1 MHz | reported | transistors | 0.344 | 0.442 | 0.34 | 0.375 | 0.328 |
| Supply gain OUT/VDD at 100 MHz | reported | transistors | 1.53 | 1.65 | 1.47 | 0.918 | 1.55 |
| Supply ripple at the input, 100 MHz (nA per mV) | reported | transistors | 393.7 | 309.84 | 330.43 | 301.83 | 449.43 |

| row | limit | on | figure |
|---|---|---|---|
| Sequencer bench: failed checks | 0 | RTL, Icarus | 0 |
| Sequencer reset test: unknown READY samples | 0 | RTL, Icarus | 0 |
| Routed DRC and antenna violations | 0 | routed, OpenROAD | 0 |
| Worst setup slack, slow and fast, 5 % derate (ns) | >= 0 | routed, OpenSTA | 4.52 |
| Worst hold slack, slow and fast, 5 % derate (ns) | >= 0 | routed, OpenSTA | 0.0735 |

The rows "Input noise at ff, 1.62 V, 85 C" hold a crossing that the specification's ranges allow and
no corner holds: fast transistors with low passives at 1.62 V and 85 C. Two more have a
configuration of their own, `signoff/crossing.toml`, at the nominal VTUNE and at both ends of the
stated trim range: slow transistors with low passives at 1.62 V and 85 C, on the specification's
Zt, bandwidth, peaking and noise bounds, and fast transistors with high passives at 1.98 V and
-40 C, on its wake bound, 400 ns. Its run ends SIGNOFF PASS.

| slow transistors, low passives, 1.62 V, 85 C | limit | on | VTUNE 0.67 V | VTUNE 0.9 V | VTUNE 1.13 V |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz (dBOhm) | >= 66 | transistors | 70.10 | 69.18 | 68.16 |
| -3 dB bandwidth (MHz) | >= 250 | transistors | 756.98 | 789.65 | 810.51 |
| Peaking (dB) | <= 1.5 | transistors | 0.179 | 0.141 | 0.11 |
| Input noise to 250 MHz (nA rms) | <= 120 | transistors | 108.76 | 110.64 | 113.2 |

| fast transistors, high passives, 1.98 V, -40 C | limit | on | VTUNE 0.67 V | VTUNE 0.9 V | VTUNE 1.13 V |
|---|---|---|---|---|---|
| Wake-up, PD low to 2 % of the dark final value (ns) | <= 400 | transistors | 309.32 | 277.2 | 250.41 |

The rows not met (M2 at the 1 level at ss, the wake, rewake and start-up with 50 uA of ambient
light, M1's margin at VTUNE 0.6 V) are on the pending list with their attempts; the datasheet states
the trim range that holds, 0.67 to 1.13 V. The other two crossings were run once outside CI with
every block drawn (Design failures, Crossings), and every figure holds there at the nominal VTUNE:
at slow transistors with low passives, 1.62 V and -40 C the post-amplifier keeps 115.3 mV of
saturation margin, Zt is 74.4 dBOhm and the noise 80.9 nA; at slow transistors, high passives, 1.98
V and -40 C the margins are 82.4 mV or more, Zt is 74.5 dBOhm and the noise 73.6 nA. At fast
transistors with high passives, 1.98 V and 85 C, run once outside CI, M1 leaves saturation (margin
-21.9 mV at the nominal VTUNE; pending) while Zt, bandwidth, peaking, noise and the wake hold
(datasheet, Not covered). The datasheet
adds the model's own figures at each corner (TIA f0 and Q, the gyrator's zero and shelf, the dark
level and an offset estimate).

### The drawn blocks and the macro

![gl_rx, the macro: gl_dcr, gl_tia, gl_postamp and gl_buffer along the bottom, gl_bias and gl_replica above, gl_wires over them](layout/gl_rx.png)

Every block is drawn by a short Magic script of its own from the kit's device generators
(`layout/gl_tia.tcl`, `gl_postamp.tcl`, `gl_replica.tcl`, `gl_dcr.tcl`, `gl_bias.tcl`,
`gl_buffer.tcl`, sharing the procedures of `layout/lib.tcl`), with the matching it needs: Rf as
a unit array with dummies and the input device between dummy fingers (gl_tia); the divider and
R_Y units in one array with M1, M2 and C_Y around Y (gl_postamp); the replica's units as the main
path's, its resistor strings as unit arrays and its sense mirror in common centroid (gl_replica);
the light loop's 3:1 pair interleaved between dummies and its light source beside IIN
(gl_dcr); the beta multiplier's pair and the NB and PB mirrors in common centroid with dummies,
the start-up apart (gl_bias); the follower's fingers interleaved with its tail's (gl_buffer).
`layout/gl_rx.tcl` reads the six blocks' GDS (their generator cells renamed after the block),
places them in two rows, and sources `layout/gl_wires.tcl`, which draws the wiring between them
as a leaf of its own (m3 stubs onto the blocks' ports, m4 tracks, rails), so that every row runs
on extracted leaves and extracted wiring; it adds the macro's pins and writes its LEF abstract
(`build/layout/gl_rx.lef`). The split of the first core script into gl_tia.tcl and gl_postamp.tcl
left their GDS unchanged (a KLayout XOR of every layer and of the labels against the old
script's). From the kind-analog run (`signoff run signoff/core.toml` in the CI run of 655c21b):

| cell | size (um) | area (um2) | LVS (netgen) | extracted wiring (fF) | its own row, five corners |
|---|---|---|---|---|---|
| gl_tia | 34.55 x 35.45 | 1224 | 60 devices, 10 ports | 174.7 | Zt into the post-amplifier 71.48 to 74.49 dBOhm (>= 66) |
| gl_postamp | 33.01 x 35.66 | 1177 | 48 devices, 9 ports | 174.3 | gain at 1 MHz 1.01 to 1.32 (>= 0.8) |
| gl_replica | 74.73 x 90.83 | 6788 | 183 devices, 10 ports | 571.1 | M2's current 1.37 to 1.72 NB units (1.2 to 2.0) |
| gl_dcr | 65.90 x 47.04 | 3100 | 73 devices, 12 ports | 445.4 | light source on 20 uA of light 6.34 to 10.21 uA (>= 5) |
| gl_bias | 49.91 x 45.99 | 2296 | 112 devices, 6 ports | 301.6 | NB unit 12.63 to 30.60 uA (11 to 34) |
| gl_buffer | 34.54 x 23.59 | 815 | 7 devices, 7 ports | 94.5 | gain at 1 MHz into 200 fF 0.842 to 0.867 (>= 0.8) |
| gl_wires | 188.99 x 169.87 | (the macro's outline) | not run by the sign-off: no device (pending, 'tool:'); `layout/check.sh` stands in | 383.7 | none |
| gl_rx | 188.99 x 169.87 | 32104 | 483 devices, 6 ports | 2080 (flat) | Zt at 1 MHz of the extracted macro 70.44 to 75.10 dBOhm (>= 66) |

Every cell has no violation in the kit's KLayout deck and Magic's full rules; the LEF check
passes (6 pins, no metal outside a PIN or OBS). The macro's pins: VSS (m2) on the left edge,
y 10 to 72 um; VDD (m2) on the right edge, y 56 to 162 um; IIN (m3) at x 84.7 um and VTUNE (m3)
at x 140.6 um on the bottom edge; OUT (m4) on the right edge at y 58.0 um; PD (m3) at x 27.6 um
on the top edge. The blocks cover 48 % of the outline. The two layout faults, Rf's middle unit
left unconnected in gl_tia and gl_buffer's NB strap left out of the macro, each fail LVS.

![The six blocks as drawn, side by side](layout/core.png)

## Getting started

```
make sim CORNER=ss VDD=1.62 TEMP=-40   # the whole receiver on PRBS7, 400 Mb/s, 10 uA pp
make model CORNER=ss                   # the model fitted from that corner's block runs, its figures
make eye CORNER=tt                     # the model's PRBS7 eye, doc/img/model_eye.png
make seq                               # the sequencer's self-checking bench and reset test (Icarus)
make flow                              # the sequencer through the stock OpenROAD flow on sky130hd
make curves                            # the datasheet's curves in doc/img/, from bench runs at tt
make test                              # pytest, the drawn core, the three signoff runs, the pending list
```

`make ac`, `make noise`, `make wake`, `make rewake`, `make powerup`, `make stb`, `make level`,
`make light`, `make psrr` and `make stb_dcr` run one bench
at one corner (tt by default, at its own supply and temperature), drawing the blocks first if a
GDS is missing or older than its script in `layout/`. The corners are tt, ss, ss_hot, ff and ff_cold.
`make draw` draws the six blocks, gl_wires and the macro into `build/layout/` (CELL.gds, and
gl_rx.lef, the macro's LEF abstract; GDS, LEF and extraction files are built, never committed),
`make layout` adds Magic's DRC and a netgen LVS of each cell, `make extract` writes the
sign-off's extracted netlists to `build/extracted/`, and `make plot` redraws `layout/core.png`
and `layout/gl_rx.png`. To read the macro into a flow: `build/layout/gl_rx.gds` (top cell gl_rx,
the blocks and gl_wires as its subcells) and `build/layout/gl_rx.lef` (CLASS BLOCK, its six pins
and obstructions). `.ci/run` sets up a Python venv from `requirements.txt` and runs
`make test`.

## Pins

| pin | kind | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IIN | analog in | photodiode cathode, DC set inside |
| OUT | analog out | drives 200 fF; dark level 0.40 V at tt, 0.35 to 0.44 V at the five corners (model bench) |
| PD | digital in | high powers every branch down, low wakes |
| VTUNE | analog in | a gate only; trims the gyrator's Y current; nominal 0.9 V, trim range 0.67 to 1.13 V |
| gl_seq: CLK, PD, POR, COUNT[7:0], READY | digital | READY rises on the (COUNT + 3)rd CLK edge after PD and POR fall, and falls at once when either rises |

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: gl_tia, gl_postamp, gl_replica, gl_dcr, gl_buffer, gl_bias; gl_wires, the wiring between them (ports only); and the top gl_rx |
| `benches/` | ngspice decks: ac, noise, wake, rewake, sim (also the light bench's deck), powerup, stb (also stb_dcr's), level, psrr, core_ac; `seq.sh`, the sequencer's command bench |
| `rtl/` | `gl_seq.sv`, the sequencer; `tb_gl_seq.sv`, its self-checking bench and reset test |
| `flow/` | the sequencer's stock OpenROAD flow: `config.mk`, `gl_seq.sdc`, `run.sh` (the command bench) and `sta.tcl` |
| `layout/` | one Magic script a drawn block (`gl_tia.tcl`, `gl_postamp.tcl`, `gl_replica.tcl`, `gl_dcr.tcl`, `gl_bias.tcl`, `gl_buffer.tcl`), each sourcing the shared drawing procedures of `lib.tcl` and placing the kit's device generators; the wiring leaf `gl_wires.tcl` and the macro `gl_rx.tcl` (pins, LEF); the designer's DRC and LVS (`check.sh`, `check.tcl`); the plot script and `core.png` and `gl_rx.png`, made by `make plot` |
| `gleam/` | raw-file reader and the measurement code that the benches' post steps run (measure, stability; netlist picks the noise groups by net); `model.py`, the model's equations; `fit.py`, the model bench (block runs and the fit); `eye.py`, the model eye's plot |
| `tests/` | pytest tests of the measurement code and the model, their test inputs, and the planted faults |
| `signoff/` | the sign-off configurations (`gleam-link.toml`, `crossing.toml`, `core.toml`, and `receiver.toml`, the cells and benches that the first two share), the locked limits and the pending list |
| `doc/` | the datasheet; design review, review status, design failures; `curves.py` (make curves) and the curves it made in `img/`; `table.py`, which prints the results tables from a sign-off run |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and
the sky130A kit under `$PDK_ROOT`. `make draw` draws the six blocks, the wiring leaf and the macro
with its LEF first; then `signoff run signoff/gleam-link.toml` runs every bench at the five corners
and with mismatch on the extracted blocks and wiring, holds each figure to its limit, and plants the
faults under `tests/faults/`; `signoff run signoff/crossing.toml` runs the ac and noise benches at
slow transistors with low passives, 1.62 V and 85 C, and the wake bench at fast transistors with
high passives, 1.98 V and -40 C; and `signoff run signoff/core.toml` checks
every drawn cell and the macro (DRC in the kit's KLayout deck and Magic's full rules, LVS,
extraction, the macro's LEF), runs each block's own row and the macro's, prints their areas, and
plants the two layout faults. The last line of each run is its verdict, and only SIGNOFF PASS is
signed off. In CI the crossing's run ends SIGNOFF PASS and the other two SIGNOFF OPEN: every item
that fails is on the pending list, with its figure and the attempts made (the light loop's M2 row at
ss and lit wakes, M1's margin at VTUNE 0.6 V) or, for gl_wires' LVS, with a 'tool:' reason and the
check that stands in. CI then prints that list, which also holds the project's own open items (the
noise margin to 110 nA, the light loop's dark margin, M1's margin at fast transistors with high
passives, 1.98 V and 85 C). The CI run of 655c21b took 30 minutes (23 for
gleam-link's rows, 5 for its faults), within the 30 that CI aims at.