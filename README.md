# gleam-link

gleam-link is a hard-macro optical receiver front end for a microcontroller's infrared link, on
SKY130 (sky130A, transistor level, 1.62 to 1.98 V, -40 to 85 C). A photodiode current enters at
IIN and a single-ended voltage leaves at OUT into a 200 fF next-stage load. The signal path is a
shunt-feedback NMOS TIA, a source-degenerated PMOS post-amplifier loaded by a gyrator-C active
inductor, and a low-threshold source follower. A beta-multiplier bias with a gated start-up feeds
every block, and PD powers every branch down between bursts.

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
on its loop node (4.7 to 6.4 pF of gate capacitance in the wake bench's .op at ss, tt and ff).
The main TIA's source gates take that node through 9 kOhm and a 2 pF MIM capacitor outside the
loop, and the I_Y mirror line PG carries about 1.4 pF of gate capacitance to VDD, so that less of the replica's and the reference's noise reaches the input. In
power-down VLS rests at VSS and both level-shift sources are switched off; at wake a level
detector on NB releases VLS, and the replica's own excess current slews it up.

## Results

The figures come from one run of `.ci/run` on a clean clone of this revision (`make test` draws
the core, then runs `signoff run signoff/gleam-link.toml` and `signoff run signoff/core.toml`),
taken from that run's `build/signoff/gleam-link/spec/values.csv` and
`build/signoff/core/spec/values.csv`. Every
figure is simulated with gl_tia and gl_postamp as extracted from their drawn layout (capacitance
only) and gl_bias, gl_replica, gl_buffer and the top gl_rx as schematics with estimated wire
loads between the blocks; values.csv names such a mixed netlist "schematic". Rows with 30 mismatch
samples give the worst sample at each corner, the others the nominal run.

| row | limit | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|---|
| Transimpedance at 1 MHz (dBOhm), lowest of 30 samples | >= 66 | 71.68 | 72.75 | 72.56 | 70.33 | 70.77 |
| -3 dB bandwidth (MHz), lowest of 30 samples | >= 250 | 635.6 | 525.3 | 602.5 | 536.5 | 624.3 |
| Peaking (dB), highest of 30 samples | <= 1.5 | 0.19 | 0.18 | 0.19 | 0.16 | 0.21 |
| Input noise to 250 MHz (nA rms) | <= 120 | 93.8 | 76.0 | 91.9 | 105.2 | 94.0 |
| Active power (mW) | <= 6.5 at tt | 6.16 |  |  |  |  |
| Power-down current (uA) | <= 5 at ff |  |  |  | 0.055 |  |
| Wake (ns), longest of 30 samples | <= 400 | 218.5 | 240.0 | 264.6 | 354.6 | 243.9 |
| VPOST, dark (V), lowest of 30 samples | >= 0.9 at ss |  | 1.217 |  |  |  |
| Bit errors, PRBS7 400 Mb/s | 0 | 0 | 0 | 0 | 0 | 0 |
| Bit errors, 30 samples | 0 at tt | 0 |  |  |  |  |
| TIA loop phase margin (deg) | >= 45 | 79.8 | 77.4 | 74.7 | 88.0 | 85.0 |
| Start-up after the supply ramp (ns) | <= 400 | 6.1 | 8.7 | 13.5 | 4.2 | 0.0 |
| Replica loop phase margin (deg) | >= 45 (project) | 80.9 | 78.6 | 80.9 | 94.7 | 84.2 |
| M1 saturation margin (mV) | >= 50 (project) | 88.9 | 84.3 | 95.7 | 84.1 | 78.7 |
| Post-amp saturation margin (mV) | >= 50 (project) | 281.5 | 79.6 | 109.9 | 445.3 | 455.5 |
| Buffer tail saturation margin (mV) | >= 50 (project) | 216.5 | 317.4 | 146.8 | 113.3 | 299.0 |
| Wake after a 5, 40 or 150 ns power-down (ns), longest | <= 400 (project) | 213.4 | 231.5 | 259.4 | 348.5 | 209.2 |
| Input noise at ff transistors, low passives, 1.62 V, 85 C (nA rms) | <= 120 (project) |  |  |  | 119.4 |  |

The same run gives a bandwidth of 676 MHz at tt (stretch row, at least 350) and an untrimmed
output offset of 8.6 mV (sigma of 30 samples at tt). The last row is a crossing that the
specification's ranges allow and no corner holds: fast transistors with low passives at 1.62 V and
85 C. Two other crossings were run once outside CI (Design failures, Crossings): at slow
transistors with low passives, 1.62 V and -40 C the post-amplifier keeps 38.9 mV of saturation
margin against the project's 50 mV, on the pending list; at slow transistors, high passives,
1.98 V and -40 C every figure holds. The model rows (model bandwidth, eye) and the sequencer's
rows are not measured because those parts are not built yet; they are on the pending list
(`signoff/pending`).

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
make test                              # pytest, the drawn core, both signoff runs, the pending list
```

`make ac`, `make noise`, `make wake`, `make rewake`, `make powerup` and `make stb` run one bench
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
| OUT | analog out | drives 200 fF; dark DC 0.40 V at tt, 0.35 to 0.44 V at the five corners (wake bench .op) |
| PD | digital in | high powers every branch down, low wakes |
| VTUNE | analog in | a gate only; trims the gyrator's Y current; nominal 0.9 V |

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: gl_tia, gl_postamp, gl_replica, gl_buffer, gl_bias, and the top gl_rx |
| `benches/` | ngspice decks: ac, noise, wake, rewake, sim, powerup, stb |
| `layout/` | `core.tcl`, the Magic script that draws gl_tia and gl_postamp from the kit's device generators; the designer's DRC and LVS (`check.sh`, `check.tcl`); the plot script and `core.png`, made by `make plot` |
| `gleam/` | raw-file reader and the measurement code that the benches' post steps run (measure, stability; netlist picks the noise groups by net) |
| `tests/` | pytest tests of the measurement code, their test inputs, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, review status, design failures |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine, together with
ngspice, Magic and the sky130A kit under `$PDK_ROOT`. `make draw` builds the core's GDS first;
then `signoff run signoff/gleam-link.toml` runs every bench at the five corners and with mismatch
on the extracted gl_tia and gl_postamp, holds each figure to its limit, and plants the faults under
`tests/faults/`, and `signoff run signoff/core.toml` checks the drawn core (DRC in the kit's
KLayout deck and Magic's full rules, LVS, extraction), runs its two block rows, prints its area,
and plants the layout fault. The last line of each run is its verdict, and only SIGNOFF PASS is
signed off. Today the receiver's run ends SIGNOFF OPEN (everything that fails stands on the
pending list, which CI prints) and the core's SIGNOFF PASS.
