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
VLS, and the replica's own excess current slews it up.

Light moves the main path off the replica's point, so gl_dcr compares TOUT with the replica's own
TOUT (RT) and gives the light's current back to IIN through a light source of its own, driven by a
two-stage transconductor with a Miller capacitor. It rests off in the dark: it acts only once TOUT
stands about 37 mV (7 uA) above RT, four sigma of the offsets, so that no dark receiver's operating
point, and none of the dark rows, depends on it. In its slow mode the loop's crossing, the signal
path's low corner, lies at 12 to 69 kHz; PD or a bias that is still down sets a fast mode, which a
level detector on the loop's own error ends. The 7-sigma link count takes its noise from .noise runs
at the pattern's two levels, since ngspice's devices are silent in transient.

## Results

The figures come from one run of `.ci/run` on a clean clone of 7158cf7 (`make test` draws
the core, then runs `signoff run signoff/gleam-link.toml` and `signoff run signoff/core.toml`);
the tables are printed from that run's `build/signoff/` by `python3 doc/table.py`. "transistors"
means gl_tia and gl_postamp as extracted from their drawn layout (capacitance only) and gl_bias,
gl_replica, gl_dcr, gl_buffer and the top gl_rx as schematics with estimated wire loads between the
blocks (values.csv names such a mixed netlist "schematic"); "model" means the Python model
fitted at that corner from block runs of the same netlists. Rows with 30 mismatch samples give
the worst sample at each corner, the others the nominal run, and a row with several points (VTUNE
ends, light levels) its worst point; "none" is a run that gave no figure (a wake that does not
settle). The replica loop's phase margin, the rewake and the rows from the saturation margins on
are the project's; the other limits are the
specification's.

| row | limit | on | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 MHz (dBOhm), lowest of 30 samples | >= 66 | transistors | 71.67 | 72.72 | 72.53 | 70.34 | 70.77 |
| -3 dB bandwidth (MHz), lowest of 30 samples | >= 250 | transistors | 619.14 | 512.21 | 589.19 | 520.03 | 606.5 |
| -3 dB bandwidth at typical (MHz), stretch | >= 350 | transistors | 658.43 |  |  |  |  |
| Peaking (dB), highest of 30 samples | <= 1.5 | transistors | 0.163 | 0.183 | 0.178 | 0.138 | 0.174 |
| Input noise to 250 MHz (nA rms) | <= 120 | transistors | 93.38 | 76.77 | 92.21 | 105.06 | 93.25 |
| Active power (mW) | <= 6.5 at tt | transistors | 6.16 |  |  |  |  |
| Power-down current (uA) | <= 5 at ff | transistors |  |  |  | 0.0559 |  |
| Wake (ns), longest of 30 samples | <= 400 | transistors | 237.71 | 230.44 | 270.83 | 368.54 | 262.66 |
| VPOST, dark (V), lowest of 30 samples | >= 0.9 at ss | transistors |  | 1.22 |  |  |  |
| Output offset, sigma of 30 samples (mV) | reported | transistors | 8.09 |  |  |  |  |
| Bit errors, PRBS7 400 Mb/s | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors, 30 samples | 0 at tt | transistors | 0 |  |  |  |  |
| TIA loop phase margin (deg) | >= 45 | transistors | 79.98 | 77.77 | 75.10 | 88.00 | 85.10 |
| Replica loop phase margin (deg) | >= 45 | transistors | 80.98 | 78.60 | 80.88 | 96.56 | 84.86 |
| Start-up after the supply ramp (ns) | <= 400 | transistors | 5.12 | 0 | 3.76 | 7.79 | 2.45 |
| Wake after PD high 5, 40 or 150 ns (ns), longest | <= 400 | transistors | 233.55 | 223.1 | 265.85 | 363.62 | 231.31 |
| Gyrator M1 saturation margin (mV) | >= 50 | transistors | 88.88 | 84.36 | 95.61 | 84.13 | 78.77 |
| Post-amplifier saturation margin (mV) | >= 50 | transistors | 281.49 | 79.43 | 109.35 | 445.71 | 455.83 |
| Buffer tail saturation margin (mV) | >= 50 | transistors | 216.51 | 317.35 | 146.83 | 113.43 | 298.93 |
| Input noise at ff, 1.62 V, 85 C (nA rms) | <= 120 | transistors |  |  |  | 118.36 |  |
| Model bandwidth against the transistors (%) | <= 15 | model | 0.586 | 0.803 | 1.68 | 13.89 | 6.88 |
| Model eye opening, PRBS7 400 Mb/s, 10 uA pp (%), stretch | >= 60 | model | 97.93 | 97.61 | 97.90 | 97.44 | 97.72 |
| Buffer output pole with its load (MHz) | >= 1500 | model | 3688 | 3321 | 3039 | 4094 | 4550 |
| Transimpedance at 1 MHz on 5 uA, the pattern's mean (dBOhm) | >= 66 | transistors | 74.23 | 77.75 | 75.46 | 71.53 | 72.86 |
| -3 dB bandwidth on 5 uA (MHz) | >= 250 | transistors | 615.95 | 499.88 | 579.05 | 527.05 | 615.95 |
| Peaking on 5 uA (dB) | <= 1.5 | transistors | 0.171 | 0.196 | 0.201 | 0.112 | 0.172 |
| Input noise to 250 MHz on 5 uA (nA rms) | <= 120 | transistors | 92.13 | 75.09 | 90.70 | 104.01 | 92.33 |
| M2 at the 1 level over its dark current | >= 0.5 | transistors | 0.498 | 0.226 | 0.483 | 0.691 | 0.52 |
| Bit errors on 0 and 20 uA of ambient light, worst | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors on 50 uA of ambient light | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors at 100 uA pp | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors on 50 uA, 30 samples | 0 at tt | transistors | 0 |  |  |  |  |
| Wake with 50 uA of ambient light (ns) | <= 400 | transistors | none | none | none | none | none |
| Wake after 5 ns of PD with 50 uA (ns) | <= 400 | transistors | none | none | none | none | none |
| Start-up with 50 uA (ns) | <= 400 | transistors | none | none | none | none | none |
| Light loop phase margin, slow mode, 20 and 50 uA (deg) | >= 45 | transistors | 89.12 | 89.79 | 88.99 | 87.96 | 89.38 |
| Light loop phase margin, fast mode, 50 uA (deg) | >= 45 | transistors | 129.66 | 139.72 | 125.86 | 117.45 | 130.56 |
| M1 margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 55.39 | 42.58 | 60.10 | 55.66 | 46.79 |
| Post-amplifier margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 246.03 | 47.43 | 72.80 | 417.41 | 423.56 |
| Buffer tail margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 188.33 | 282.9 | 116.95 | 92.10 | 272.71 |
| Input noise at ff, 1.62 V, 85 C, VTUNE 0.6 and 1.2 V (nA rms) | <= 120 | transistors |  |  |  | 119.25 |  |
| Wake at VTUNE 0.6 and 1.2 V, longest (ns) | <= 400 | transistors | 240.53 | 234 | 270.26 | 364.62 | 246.41 |
| Wake at ff, VTUNE 0.6 V, longest of 30 samples (ns) | <= 400 | transistors |  |  |  | 383.84 |  |
| Supply gain OUT/VDD at 1 MHz | reported | transistors | 0.347 | 0.376 | 0.339 | 0.369 | 0.32 |
| Supply gain OUT/VDD at 100 MHz | reported | transistors | 1.64 | 1.69 | 1.58 | 1.01 | 1.58 |
| Supply ripple at the input, 100 MHz (nA per mV) | reported | transistors | 406.44 | 327.5 | 345.75 | 319.72 | 447.17 |

| row | limit | on | figure |
|---|---|---|---|
| Sequencer bench: failed checks | 0 | RTL, Icarus | 0 |
| Sequencer reset test: unknown READY samples | 0 | RTL, Icarus | 0 |
| Routed DRC and antenna violations | 0 | routed, OpenROAD | 0 |
| Worst setup slack, slow and fast, 5 % derate (ns) | >= 0 | routed, OpenSTA | 4.52 |
| Worst hold slack, slow and fast, 5 % derate (ns) | >= 0 | routed, OpenSTA | 0.0735 |

The row "Input noise at ff, 1.62 V, 85 C" is a crossing that the specification's ranges allow and
no corner holds: fast transistors with low passives at 1.62 V and 85 C. The rows not met (M2 at the
1 level, the wake, rewake and start-up with 50 uA of ambient light, the margins at VTUNE 0.6 and
1.2 V) are on the pending list with their attempts; the datasheet states the trim range that holds,
0.67 to 1.13 V. Two other crossings were run once outside CI, with gl_dcr (Design failures,
Crossings): at slow transistors with low passives, 1.62 V and -40 C the post-amplifier keeps
49.7 mV of saturation margin against the project's 50 mV, on the pending list; at slow
transistors, high passives, 1.98 V and -40 C every figure holds at the nominal VTUNE. The
datasheet adds the model's own figures at each corner (TIA f0 and Q, the gyrator's zero and
shelf, the dark level and an offset estimate).

### The drawn core

![gl_tia (left) and gl_postamp (right), drawn by layout/gl_tia.tcl and layout/gl_postamp.tcl](layout/core.png)

`layout/gl_tia.tcl` and `layout/gl_postamp.tcl` place the kit's device generators (through the shared procedures of `layout/lib.tcl`): Rf as a unit array with a dummy unit at
both ends and the pull-down beside it, the input device between dummy fingers, the level-shift
source in its own well on LS, and in gl_postamp the divider and R_Y units in one array with M1,
M2 and C_Y around Y. Every finger has its schematic unit's W and L. The two scripts came from one core script; the GDS
they draw was compared once with the old script's, by a KLayout XOR of every layer and of the
labels: no difference. From the core's run
(`signoff run signoff/core.toml` in the same CI run, its report and values.csv):

| figure | gl_tia | gl_postamp |
|---|---|---|
| size (um) | 34.55 x 34.97 | 33.01 x 35.66 |
| area (um2) | 1208 | 1177 |
| DRC (kit's KLayout deck, Magic's full rules) | no violation | no violation |
| LVS (netgen) | 60 devices, 10 ports match | 48 devices, 9 ports match |
| extracted wiring capacitance (fF) | 173.3 | 176.2 |

Its block rows, at the five corners: the TIA's transimpedance at 1 MHz into the post-amplifier,
71.5 (ff_cold) to 74.5 dBOhm (ss_hot), at least 66; the post-amplifier's gain at 1 MHz, 1.07 (ff)
to 1.29 (ss), at least 0.8. The layout fault (Rf's middle unit left unconnected) fails LVS.

## Getting started

```
make sim CORNER=ss VDD=1.62 TEMP=-40   # the whole receiver on PRBS7, 400 Mb/s, 10 uA pp
make model CORNER=ss                   # the model fitted from that corner's block runs, its figures
make eye CORNER=tt                     # the model's PRBS7 eye, doc/img/model_eye.png
make seq                               # the sequencer's self-checking bench and reset test (Icarus)
make flow                              # the sequencer through the stock OpenROAD flow on sky130hd
make curves                            # the datasheet's curves in doc/img/, from bench runs at tt
make test                              # pytest, the drawn core, both signoff runs, the pending list
```

`make ac`, `make noise`, `make wake`, `make rewake`, `make powerup`, `make stb`, `make level`,
`make light`, `make psrr` and `make stb_dcr` run one bench
at one corner (tt by default, at its own supply and temperature), drawing the core first if its
GDS is missing or older than its script in `layout/`. The corners are tt, ss, ss_hot, ff and ff_cold.
`make draw` draws the core, `make layout` adds Magic's DRC and a netgen LVS of each cell,
`make extract` writes the sign-off's extracted netlists to `build/extracted/`, and `make plot`
redraws `layout/core.png`. `.ci/run` sets up a Python venv from `requirements.txt` and runs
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
| `cells/` | one SPICE subcircuit a block: gl_tia, gl_postamp, gl_replica, gl_dcr, gl_buffer, gl_bias, and the top gl_rx |
| `benches/` | ngspice decks: ac, noise, wake, rewake, sim (also the light bench's deck), powerup, stb (also stb_dcr's), level, psrr, core_ac; `seq.sh`, the sequencer's command bench |
| `rtl/` | `gl_seq.sv`, the sequencer; `tb_gl_seq.sv`, its self-checking bench and reset test |
| `flow/` | the sequencer's stock OpenROAD flow: `config.mk`, `gl_seq.sdc`, `run.sh` (the command bench) and `sta.tcl` |
| `layout/` | one Magic script a drawn block (`gl_tia.tcl`, `gl_postamp.tcl`), each sourcing the shared drawing procedures of `lib.tcl` and placing the kit's device generators; the designer's DRC and LVS (`check.sh`, `check.tcl`); the plot script and `core.png`, made by `make plot` |
| `gleam/` | raw-file reader and the measurement code that the benches' post steps run (measure, stability; netlist picks the noise groups by net); `model.py`, the model's equations; `fit.py`, the model bench (block runs and the fit); `eye.py`, the model eye's plot |
| `tests/` | pytest tests of the measurement code and the model, their test inputs, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet; design review, review status, design failures; `curves.py` (make curves) and the curves it made in `img/`; `table.py`, which prints the results tables from a sign-off run |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, Magic, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
and the sky130A kit under `$PDK_ROOT`. `make draw` builds the core's GDS first;
then `signoff run signoff/gleam-link.toml` runs every bench at the five corners and with mismatch
on the extracted gl_tia and gl_postamp, holds each figure to its limit, and plants the faults under
`tests/faults/`, and `signoff run signoff/core.toml` checks the drawn core (DRC in the kit's
KLayout deck and Magic's full rules, LVS, extraction), runs its two block rows, prints its area,
and plants the layout fault. The last line of each run is its verdict, and only SIGNOFF PASS is
signed off. In the CI run of 7158cf7 (`.ci/run` on a clean clone, 15 minutes) the core's
run ends SIGNOFF PASS and gleam-link's SIGNOFF OPEN: every row that fails is on the pending list,
with its figure and the attempts made (the light loop's M2 row and lit wakes, the VTUNE-end
margins), and CI then prints that list, which also holds the project's own open items (the noise
margin to 110 nA, the light loop's dark margin, the crossings run once outside CI).
