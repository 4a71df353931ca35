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
path's low corner, lies at 12 to 77 kHz; PD or a bias that is still down sets a fast mode, which a
level detector on the loop's own error ends. The 7-sigma link count takes its noise from .noise runs
at the pattern's two levels, since ngspice's devices are silent in transient.

## Results

The figures come from one run of `.ci/run` on a clean clone of this revision (`make test` draws
the core, then runs `signoff run signoff/gleam-link.toml` and `signoff run signoff/core.toml`);
the tables are printed from that run's `build/signoff/` by `python3 doc/table.py`. "transistors"
means gl_tia and gl_postamp as extracted from their drawn layout (capacitance only) and gl_bias,
gl_replica, gl_buffer and the top gl_rx as schematics with estimated wire loads between the
blocks (values.csv names such a mixed netlist "schematic"); "model" means the Python model
fitted at that corner from block runs of the same netlists. Rows with 30 mismatch samples give
the worst sample at each corner, the others the nominal run. The saturation margins, the
replica's phase margin, the rewake, the crossing and the buffer pole are the project's rows; the
other limits are the specification's.

| row | limit | on | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 MHz (dBOhm), lowest of 30 samples | >= 66 | transistors | 71.68 | 72.75 | 72.56 | 70.33 | 70.77 |
| -3 dB bandwidth (MHz), lowest of 30 samples | >= 250 | transistors | 635.57 | 525.32 | 602.45 | 536.47 | 624.34 |
| -3 dB bandwidth at typical (MHz), stretch | >= 350 | transistors | 675.59 |  |  |  |  |
| Peaking (dB), highest of 30 samples | <= 1.5 | transistors | 0.188 | 0.175 | 0.186 | 0.157 | 0.206 |
| Input noise to 250 MHz (nA rms) | <= 120 | transistors | 94.37 | 76.56 | 92.56 | 105.75 | 94.43 |
| Active power (mW) | <= 6.5 at tt | transistors | 6.16 |  |  |  |  |
| Power-down current (uA) | <= 5 at ff | transistors |  |  |  | 0.0551 |  |
| Wake (ns), longest of 30 samples | <= 400 | transistors | 218.45 | 239.97 | 264.59 | 354.56 | 243.9 |
| VPOST, dark (V), lowest of 30 samples | >= 0.9 at ss | transistors |  | 1.22 |  |  |  |
| Output offset, sigma of 30 samples (mV) | reported | transistors | 8.60 |  |  |  |  |
| Bit errors, PRBS7 400 Mb/s | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors, 30 samples | 0 at tt | transistors | 0 |  |  |  |  |
| TIA loop phase margin (deg) | >= 45 | transistors | 79.78 | 77.43 | 74.74 | 88.02 | 85.05 |
| Replica loop phase margin (deg) | >= 45 | transistors | 80.92 | 78.64 | 80.92 | 94.72 | 84.25 |
| Start-up after the supply ramp (ns) | <= 400 | transistors | 6.10 | 8.73 | 13.49 | 4.25 | 0 |
| Wake after PD high 5, 40 or 150 ns (ns), longest | <= 400 | transistors | 213.43 | 231.53 | 259.37 | 348.51 | 209.18 |
| Gyrator M1 saturation margin (mV) | >= 50 | transistors | 88.89 | 84.34 | 95.66 | 84.07 | 78.72 |
| Post-amplifier saturation margin (mV) | >= 50 | transistors | 281.53 | 79.65 | 109.88 | 445.32 | 455.49 |
| Buffer tail saturation margin (mV) | >= 50 | transistors | 216.53 | 317.41 | 146.85 | 113.32 | 298.96 |
| Input noise at ff, 1.62 V, 85 C (nA rms) | <= 120 | transistors |  |  |  | 119.99 |  |
| Model bandwidth against the transistors (%) | <= 15 | model | 1.22 | 2.67 | 2.87 | 9.59 | 3.54 |
| Model eye opening, PRBS7 400 Mb/s, 10 uA pp (%), stretch | >= 60 | model | 97.71 | 97.55 | 97.81 | 97.15 | 97.51 |
| Buffer output pole with its load (MHz) | >= 1500 | model | 3687 | 3317 | 3037 | 4097 | 4552 |

| row | limit | on | figure |
|---|---|---|---|
| Sequencer bench: failed checks | 0 | RTL, Icarus | 0 |
| Sequencer reset test: unknown READY samples | 0 | RTL, Icarus | 0 |
| Routed DRC and antenna violations | 0 | routed, OpenROAD | 0 |
| Worst setup slack, slow and fast, 5 % derate (ns) | >= 0 | routed, OpenSTA | 4.52 |
| Worst hold slack, slow and fast, 5 % derate (ns) | >= 0 | routed, OpenSTA | 0.0735 |

The row "Input noise at ff, 1.62 V, 85 C" is a crossing that the specification's ranges allow and
no corner holds: fast transistors with low passives at 1.62 V and 85 C; it holds by 0.013 nA since
the noise is integrated to exactly 250 MHz (Design failures, Measurement). Two other crossings were
run once outside CI (Design failures, Crossings): at slow transistors with low passives, 1.62 V
and -40 C the post-amplifier keeps 38.9 mV of saturation margin against the project's 50 mV, on
the pending list; at slow transistors, high passives, 1.98 V and -40 C every figure holds. The
datasheet adds the model's own figures at each corner (TIA f0 and Q, the gyrator's zero and
shelf, the dark level and an offset estimate).

### The drawn core

![gl_tia (left) and gl_postamp (right), drawn by layout/core.tcl](layout/core.png)

`layout/core.tcl` places the kit's device generators: Rf as a unit array with a dummy unit at
both ends and the pull-down beside it, the input device between dummy fingers, the level-shift
source in its own well on LS, and in gl_postamp the divider and R_Y units in one array with M1,
M2 and C_Y around Y. Every finger has its schematic unit's W and L. From the core's run
(`signoff run signoff/core.toml` in the same CI run, its report and values.csv):

| figure | gl_tia | gl_postamp |
|---|---|---|
| size (um) | 34.55 x 34.97 | 33.01 x 35.66 |
| area (um2) | 1208 | 1177 |
| DRC (kit's KLayout deck, Magic's full rules) | no violation | no violation |
| LVS (netgen) | 60 devices, 10 ports match | 48 devices, 9 ports match |
| extracted wiring capacitance (fF) | 173.3 | 176.2 |

Its block rows, at the five corners: the TIA's transimpedance at 1 MHz into the post-amplifier,
71.4 (ff_cold) to 74.5 dBOhm (ss_hot), at least 66; the post-amplifier's gain at 1 MHz, 1.06 (ff)
to 1.30 (ss), at least 0.8. The layout fault (Rf's middle unit left unconnected) fails LVS.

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
GDS is missing or older than `layout/core.tcl`. The corners are tt, ss, ss_hot, ff and ff_cold.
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
| `layout/` | `core.tcl`, the Magic script that draws gl_tia and gl_postamp from the kit's device generators; the designer's DRC and LVS (`check.sh`, `check.tcl`); the plot script and `core.png`, made by `make plot` |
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
signed off. In the CI run of this revision (`.ci/run` on a clean clone, 18 minutes)
both runs end SIGNOFF PASS; CI then prints the pending list, which holds the project's own open
item, the crossings run once outside CI (above), and no sign-off row.
