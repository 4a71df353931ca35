# gleam-link datasheet

gleam-link is a hard-macro optical receiver front end for a microcontroller's infrared link, on
SKY130 (sky130A). A photodiode's current enters at IIN and a single-ended voltage leaves at OUT
into a 200 fF next-stage load: at least 66 dBOhm and 250 MHz at every corner, about 72 dBOhm and
680 MHz at typical. The signal path is a shunt-feedback NMOS TIA (Rf 5 kOhm in polysilicon), a
source-degenerated PMOS post-amplifier whose load is a gyrator-C active inductor (its zero lifts
the response where the TIA starts to roll off), and a low-threshold source follower. A
beta-multiplier bias with a gated start-up feeds every block, and a replica loop (a quarter-size
copy of the TIA's DC path and of the post-amplifier) sets a bidirectional level shift at IIN so
that the post-amplifier's operating point holds over process, supply and temperature. PD powers
every branch down between bursts; the receiver wakes within 400 ns: 280.5 ns at the longest of
150 mismatch runs at the five corners, and 309.3 ns at fast transistors with high passives, 1.98 V
and -40 C (VTUNE 0.67 V). A small synchronous
sequencer, gl_seq, raises READY a set number of clock cycles after PD falls.

Light pulls current out of IIN (photodiode cathode at IIN, anode at VSS): TOUT rises, and VPOST
and OUT fall. A slow DC loop, gl_dcr, gives ambient light back to IIN through a source of its
own, so that the receiver holds its operating point on 0 to 50 uA of ambient light. Every figure
holds at the nominal VTUNE of 0.9 V unless its row names another.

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
 gl_dcr: VLS filter to the main level shift; light loop (TOUT against the replica's RT) and its
         light source into IIN, with a fast mode while it acquires
 gl_bias: beta multiplier (eight cores), start-up gated by PD, PDB, filtered NB and PB lines
 gl_seq (logic): CLK, PD, POR, COUNT[7:0] -> READY
```

## Pins

| pin | kind | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; one ground |
| IIN | analog in | photodiode cathode; DC set inside, 0.74 (ff) to 0.86 V (ss) (the model bench's .op of the receiver at the five corners, CI run of 655c21b) |
| OUT | analog out | drives 200 fF; dark level 0.40 V at tt, 0.355 to 0.441 V at the five corners (model bench, the dark level from the .op, CI run of 655c21b); falls with light |
| PD | digital in | high powers every branch down (0.056 uA at ff, 1.98 V, 85 C), low wakes |
| VTUNE | analog in | a gate only; trims the gyrator's Y current; nominal 0.9 V; trim range 0.67 to 1.13 V (below) |
| gl_seq CLK | digital in | the bench clock; timed at 100 MHz (10 ns) through the flow |
| gl_seq PD | digital in | the receiver's PD; high resets the sequencer at once, with or without CLK |
| gl_seq POR | digital in | power-on reset, high while the supply comes up; resets like PD |
| gl_seq COUNT[7:0] | digital in | wake time in CLK cycles less two (below); quasi-static |
| gl_seq READY | digital out | registered; high once OUT is valid after a wake, low at once when PD or POR rises |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| process corners judged | tt (1.8 V, 27 C); ss (1.62 V, -40 C, resistors and capacitors high); ss_hot (1.62 V, 85 C, high); ff (1.98 V, 85 C, low); ff_cold (1.98 V, -40 C, low); and for Zt, bandwidth, peaking and noise ss_lowrc_hot (ss transistors, 1.62 V, 85 C, low), for the wake ff_highrc_cold (ff transistors, 1.98 V, -40 C, high) |
| photodiode (bench model) | current source with 0.5 pF, through 50 Ohm, 200 ps edges |
| load at OUT | 200 fF next stage (the macro's own wiring to its OUT pin is extracted, about 7 fF) |
| VTUNE | 0.9 V nominal; 0.67 to 1.13 V trim range |
| signal | 10 uA peak to peak PRBS7 at 400 Mb/s in the link benches, up to 100 uA pp |
| ambient light | 0 to 50 uA DC photocurrent |

## Results

From one run of `.ci/run` on a clean clone of 655c21b (`make test`: pytest, the drawn blocks and
macro, then `signoff run` on `signoff/gleam-link.toml`, SIGNOFF OPEN with only pending rows
failing, `signoff/crossing.toml`, SIGNOFF PASS, and `signoff/core.toml`, SIGNOFF OPEN with only
gl_wires' LVS, a pending tool item, failing), the six tables below are the output of `python3
doc/table.py` on that run's `build/signoff/`.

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

| slow transistors, low passives, 1.62 V, 85 C | limit | on | VTUNE 0.67 V | VTUNE 0.9 V | VTUNE 1.13 V |
|---|---|---|---|---|---|
| Transimpedance at 1 MHz (dBOhm) | >= 66 | transistors | 70.10 | 69.18 | 68.16 |
| -3 dB bandwidth (MHz) | >= 250 | transistors | 756.98 | 789.65 | 810.51 |
| Peaking (dB) | <= 1.5 | transistors | 0.179 | 0.141 | 0.11 |
| Input noise to 250 MHz (nA rms) | <= 120 | transistors | 108.76 | 110.64 | 113.2 |

| fast transistors, high passives, 1.98 V, -40 C | limit | on | VTUNE 0.67 V | VTUNE 0.9 V | VTUNE 1.13 V |
|---|---|---|---|---|---|
| Wake-up, PD low to 2 % of the dark final value (ns) | <= 400 | transistors | 309.32 | 277.2 | 250.41 |

| model figure | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|
| Model bandwidth (MHz) | 677.63 | 577.96 | 627.77 | 662.59 | 721.41 |
| Transistors' bandwidth, same run (MHz) | 681.8 | 590.22 | 643.56 | 606.97 | 695.55 |
| Model peaking (dB) | 0.341 | 0.401 | 0.964 | 0 | 0 |
| Transistors' peaking, same run (dB) | 0.152 | 0.146 | 0.299 | 0.0932 | 0.16 |
| Model input noise to 250 MHz (nA rms) | 88.08 | 71.82 | 85.30 | 95.02 | 88.51 |
| Transistors' input noise, same run (nA rms) | 89.60 | 72.34 | 88.49 | 97.86 | 88.89 |
| Model eye opening less 7 sigma of noise a side (%) | 73.24 | 79.60 | 65.51 | 70.05 | 73.71 |
| TIA f0 (MHz) | 598.22 | 532.85 | 523.32 | 689.25 | 715.53 |
| TIA Q | 0.712 | 0.754 | 0.801 | 0.595 | 0.64 |
| Gyrator zero (MHz) | 374.79 | 301 | 310.56 | 474.81 | 473.62 |
| Gyrator shelf | 1.88 | 1.58 | 1.80 | 2.03 | 1.88 |
| Dark OUT level (V) | 0.397 | 0.441 | 0.356 | 0.355 | 0.441 |
| Offset estimate, M1 and follower thresholds (mV, 1 sigma) | 3.71 | 3.73 | 3.67 | 3.66 | 3.75 |

| drawn cell | area (um2) | its own row, extracted, at the five corners |
|---|---|---|
| gl_tia | 1224 | Zt into the post-amplifier, dBOhm 71.48 to 74.49 |
| gl_postamp | 1177 | gain at 1 MHz 1.01 to 1.32 |
| gl_replica | 6788 | M2's current in NB units 1.37 to 1.72 |
| gl_dcr | 3100 | light-source current on 20 uA of light, uA 6.34 to 10.21 |
| gl_bias | 2296 | NB unit current, uA 12.63 to 30.60 |
| gl_buffer | 814.97 | gain at 1 MHz into 200 fF 0.842 to 0.867 |
| gl_rx | 32104 | Zt at 1 MHz of the extracted macro, dBOhm 70.44 to 75.10 |

The first table's rows are the specification's and the project's sign-off rows, the third and
fourth the crossings' configuration. "transistors" means all six blocks extracted from their drawn layout
(capacitance only) with the wiring between them extracted from gl_wires, under the top gl_rx's
schematic (values.csv calls that netlist "configured"); "model" means the Python model fitted at
that corner from block runs of the same netlists; rows with 30 mismatch samples give the worst
sample at each corner, and a row with several points (VTUNE ends, light levels) its worst point;
"none" is a run that gave no figure (a wake that does not settle). The model's bandwidth error is
|model - transistors| / transistors against the whole receiver's own AC run at the same corner, in
the same bench. Input noise is integrated from 10 kHz to 250 MHz. The rows "Input noise at ff,
1.62 V, 85 C" hold a crossing that the specification's ranges allow and no corner holds (fast
transistors with low passives at 1.62 V and 85 C), and the third and fourth tables two more (slow
transistors with low passives at 1.62 V and 85 C; fast transistors with high passives at 1.98 V and
-40 C, for the wake), at the nominal VTUNE and both ends of the stated trim range. The rows not
met are on the pending list with their attempts (section Light, trim and supply).

## Curves

All from `make curves` (doc/curves.py), one run of each bench at tt (1.8 V, 27 C), on every block
and the wiring extracted, except the model eye (`make eye CORNER=tt`) and the layout (`make plot`).

![Transimpedance at VTUNE 0.6, 0.9 and 1.2 V](img/transimpedance.png)

Transimpedance from the photodiode model's current to OUT at three VTUNE settings (`signoff sim
signoff/gleam-link.toml ac --corner tt --samples 0 --at vtune_nom=V`): 73.4 dBOhm, 629 MHz and
0.20 dB of peaking at 0.6 V; 72.4 dBOhm, 682 MHz, 0.15 dB at 0.9 V; 71.3 dBOhm, 733 MHz,
0.12 dB at 1.2 V (0.6 and 1.2 V lie just outside the stated trim range). A higher VTUNE gives the gyrator more current: less low-frequency gain, more
bandwidth.

![Input-referred noise current density](img/noise.png)

Input-referred noise current density (`signoff sim signoff/gleam-link.toml noise --corner tt
--samples 0`): 89.6 nA rms from 10 kHz to 250 MHz at tt.

![Wake from power-down](img/wake.png)

Wake (`signoff sim signoff/gleam-link.toml wake --corner tt --samples 0`): PD falls at 200 ns;
the bias starts in 81 ns and OUT enters its 2 % band 218 ns after PD falls at tt.

![Transistor eye](img/eye.png)

The whole receiver on PRBS7 at 400 Mb/s, 10 uA pp (`signoff sim signoff/gleam-link.toml sim
--corner tt --samples 0`): no bit error, an inner eye of 43.1 mV at the best phase, 28.5 mV
after 14 sigma of OUT's noise (sigma 1.04 mV, an estimate from .noise at the pattern's two levels).

![Model eye](img/model_eye.png)

The same pattern through the model (`make eye CORNER=tt`, the model bench at tt): vertical
opening 98.1 %, 73.2 % with seven sigma of the model's output noise (0.70 mV) taken off each edge.

![The macro](../layout/gl_rx.png)

gl_rx, the macro, 188.99 x 169.87 um (32104 um2), drawn by `layout/gl_rx.tcl` from the six
blocks' own scripts and the wiring leaf `layout/gl_wires.tcl` (`make plot`): gl_dcr, gl_tia,
gl_postamp and gl_buffer along the bottom, gl_bias and gl_replica above. Block areas (um2):
gl_tia 1224, gl_postamp 1177, gl_replica 6788, gl_dcr 3100, gl_bias 2296, gl_buffer 815.

| macro pin | edge | layer | place (um, from the lower-left corner) |
|---|---|---|---|
| VSS | left | met2 | y 10.0 to 71.8 |
| VDD | right | met2 | y 56.2 to 161.9 |
| IIN | bottom | met3 | x 84.5 to 84.9 |
| VTUNE | bottom | met3 | x 140.4 to 140.8 |
| OUT | right | met4 | y 57.8 to 58.2 |
| PD | top | met3 | x 27.4 to 27.8 |

`make draw` (or `make layout`, which adds Magic's DRC and netgen) writes `build/layout/gl_rx.gds`
(top cell gl_rx, the blocks and gl_wires its subcells) and `build/layout/gl_rx.lef` (CLASS BLOCK,
the six pins, everything else an obstruction on each layer up to met4); neither is committed.

## Light, trim and supply

The figures in this section come from the CI run of 655c21b (`.ci/run` on a clean clone, every
block and the wiring extracted), its values.csv and its bench logs.

**Ambient light.** gl_dcr gives the light's DC current back to IIN above a dead zone: on 20 uA of
light it returns 6.3 (ff) to 10.2 uA (ss_hot) (the block row dcr_source), so it rests off below
about 10 to 14 uA, in the dark and at the pattern's own mean, and the dark rows do not depend on
it. On 0, 20 and 50 uA of ambient light the link (PRBS7, 400 Mb/s, 10 uA pp) counts no error at
any corner, with eye margins (the eye less 14 sigma) of 20.0 (ff) to 69.3 mV (ss); on 50 uA it
counts none in 30 mismatch samples at tt; at 100 uA pp it counts none, with margins of 342 mV or
more. Before gl_dcr, OUT reached VSS at 25 uA
(ss) to 50 uA (ff) of ambient light.

| figure | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|
| light loop crossing, slow mode, 20 / 50 uA (kHz) | 21 / 34 | 11 / 21 | 15 / 22 | 19 / 59 | 18 / 36 |
| light loop phase margin, slow mode, 50 uA (deg) | 88.0 | 89.2 | 87.9 | 85.9 | 88.4 |
| light loop crossing and margin, fast mode, 50 uA (MHz, deg) | 8.9, 121 | 6.8, 132 | 6.7, 119 | 9.6, 108 | 12.2, 122 |
| Zt at 1 MHz on 5 uA, the pattern's mean (dBOhm) | 73.70 | 77.80 | 74.93 | 71.00 | 72.51 |
| bandwidth on 5 uA (MHz) | 645 | 529 | 605 | 604 | 676 |
| input noise to 250 MHz on 5 uA (nA rms) | 88.4 | 70.7 | 87.1 | 96.9 | 88.0 |
| M2's current at the 1 level over its dark current | 0.521 | 0.221 | 0.507 | 0.706 | 0.535 |

The slow mode's crossing is the signal path's low corner, under 100 kHz at every corner, so Zt at
1 MHz and the PRBS7 pattern are untouched. Not met: M2 keeps less than half of its dark current
at the pattern's 1 level at ss (the project's 0.5), since gl_dcr leaves the pattern's 5 uA mean on
the path; and a wake, a 5 ns rewake or a power-up with 50 uA of ambient
light present does not settle within the benches' runs (1.5 us, 2.5 us, 2 us after the ramp)
at any corner,
because the fast mode slews the light source's gate too slowly. Both are on the pending list with
their attempts (Design failures, Light and Signal level). How long a wake in ambient light takes was not measured
beyond those runs, so COUNT below holds for a dark wake only.

**Trim range.** The datasheet's VTUNE range is 0.67 to 1.13 V, symmetric about the nominal
0.9 V and bounded by M1's saturation margin at its low end: at 0.67 V M1 keeps 52.2 mV at ss, and
at 0.6 V 43.8 mV (ss) and 47.1 mV (ff_cold) against the project's 50. The post-amplifier keeps
99.8 mV at ss and 1.13 V (96.8 mV at 1.2 V) and the buffer tail 93.7 mV or more at 0.67 V (89.0 mV
at 0.6 V, ff). The noise at fast transistors, low passives, 1.62 V and 85 C is 110.6 nA at 0.6 V
and 111.7 nA at 1.2 V, and at slow transistors with low passives, 1.62 V and 85 C 108.8 nA at
0.67 V and 113.2 nA at 1.13 V. The wake at 0.6 and 1.2 V is 275.8 ns at the longest (ss_hot, 0.6 V),
and 304.3 ns at the longest of 30 mismatch samples at ff and 0.6 V; at 0.67 V it is 273.3 ns at
ss_hot (a nominal run; no mismatch samples were run at 0.67 V), and 309.3 ns at fast transistors
with high passives, 1.98 V and -40 C.

**Decision margin.** A bit is counted wrong when its sample lies within 7 sigma of the slicing
level, sigma being OUT's rms noise from .noise runs at the pattern's 0 and 1 levels (the larger),
integrated to 10 GHz, with the 1 level's shot noise added. It is an estimate from .noise: ngspice's
devices are silent in transient.

**Supply.** Supply ripple reaches OUT amplified at 100 MHz (psrr bench, AC on VDD; reported, no
bound):

| figure | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|
| OUT/VDD at 1 MHz | 0.344 | 0.442 | 0.340 | 0.375 | 0.328 |
| OUT/VDD at 100 MHz | 1.53 | 1.65 | 1.47 | 0.918 | 1.55 |
| input-referred at 100 MHz (nA per mV) | 394 | 310 | 330 | 302 | 449 |

## Setting COUNT

READY rises on the (COUNT + 3)rd rising CLK edge after PD falls (two edges of the synchroniser,
then the count), that is between COUNT + 2 and COUNT + 3 clock periods after PD falls; it falls
as soon as PD or POR rises. For OUT to be valid when READY rises:

    COUNT >= ceil(t_wake / T_CLK) - 2

With the longest wake measured, 309.3 ns (fast transistors with high passives, 1.98 V, -40 C and
VTUNE 0.67 V, a nominal run in the CI run above; the dark wake row's worst of 150 runs is 280.5 ns,
ff, and the worst of 30 mismatch samples at ff and VTUNE 0.6 V 304.3 ns), and with the
specification's bound of 400 ns for margin:

| CLK | T_CLK | COUNT from 309.3 ns | COUNT from 400 ns |
|---|---|---|---|
| 100 MHz | 10 ns | 29 | 38 |
| 50 MHz | 20 ns | 14 | 18 |
| 32 MHz | 31.25 ns | 8 | 11 |
| 16 MHz | 62.5 ns | 3 | 5 |
| 8 MHz | 125 ns | 1 | 2 |

The sequencer's bench (`make seq`) runs with 100 MHz and COUNT 34 around a wake model of
354.6 ns, the longest wake before the trim range was judged, and fails with COUNT 33 (a check run
once outside CI); it has not been rerun around 309.3 ns. The counter saturates at 255,
so COUNT up to 255 (2.57 us at 100 MHz) holds READY high for as long as PD stays low.

## Power-up

With PD held low through a supply ramp of 0 to VDD in 10 us, OUT is within 2 % of its dark level
at most 8.4 ns after the ramp ends (startup row, ff, CI run of 655c21b). gl_seq's READY needs POR (or PD) high while
the supply comes up; it then rises COUNT + 3 edges after both are low.

## Not covered

- The gyrator's own M1-M2 loop has no loop-gain figure; the extraction is capacitance only, so
  the post-amplifier's gate resistance (a pole near 2.5 GHz by hand) is not simulated.
- The model: its noise takes gamma = 1 for the TIA's short devices, unfitted; its offset is an
  estimate from two devices' threshold mismatch (3.7 mV against 11.1 mV over 30 transistor
  samples at tt); its peaking reads 0.34, 0.40 and 0.96 dB at tt, ss and ss_hot where the
  transistors show 0.15, 0.15 and 0.30 dB, and none at ff and ff_cold (0.09 and 0.16 dB).
- VTUNE's pin current reads 0 nA: the kit's models carry no gate leakage.
- The plan's noise margin, 110 nA at every corner, the crossings and both VTUNE ends, is not met:
  111.2 nA at fast transistors, low passives, 1.62 V and 85 C (111.7 nA at VTUNE 1.2 V) and 108.8
  to 113.2 nA at slow transistors, low passives, 1.62 V and 85 C; 97.8 nA at ff (three attempts
  in Design failures, Light). The rows hold the specification's 120 nA.
- Slow transistors with low passives at 1.62 V and 85 C is judged on Zt, bandwidth, peaking and
  noise alone, without mismatch samples (Zt 68.2 to 70.1 dBOhm, bandwidth 757 to 811 MHz,
  peaking 0.11 to 0.18 dB, noise 108.8 to 113.2 nA at VTUNE 0.67, 0.9 and 1.13 V); the margins,
  wake and light rows are not run there.
- Fast transistors with high passives at 1.98 V and -40 C is judged on the wake alone, without
  mismatch samples (309.3, 277.2 and 250.4 ns at VTUNE 0.67, 0.9 and 1.13 V), so COUNT above
  covers no mismatch spread there. Its Zt (73.7 to 75.4 dBOhm), bandwidth (503 to 568 MHz),
  peaking (0.18 dB at most), noise (68.8 nA at most) and margins (M1 64.5 mV or more) held in one
  run outside CI (`signoff sim signoff/crossing.toml ac noise wake --corner ff_highrc_cold
  --samples 0 --at vtune_nom=0.67,0.9,1.13`) and are not rows.
- At fast transistors with high passives, 1.98 V and 85 C, M1 leaves saturation: its margin is
  -35.8 to -6.4 mV over the trim range against the project's 50 (pending), with the level-shift
  sources off. Zt (71.7 to 73.3 dBOhm), bandwidth (369 to 409 MHz), peaking (0 dB), noise (82.4 nA
  at most) and the wake (204.3 ns at most) held there in one run outside CI (the same command with
  `--at temp=85`); no row holds that crossing.
- The crossings of slow transistors with low passives at -40 C and with high passives at 1.98 V
  and -40 C were run once outside CI, with no mismatch samples (Design failures, Crossings);
  every figure held at the nominal VTUNE.
- The sign-off does not run LVS on gl_wires, a leaf that holds no device ("the schematic holds
  no device"; on the pending list with a 'tool:' reason); `layout/check.sh` (Magic's extraction
  and netgen: its pins match, and every extracted node is exactly one port) stands in, and the
  macro's own LVS covers the wiring whole.
- The extraction is capacitance only; the rows on extracted leaves see gl_wires' capacitance to
  the substrate but not its coupling to the blocks under it (about 2 fF more on TOUT in the flat
  macro's extraction, which only the macro's own row sees).
