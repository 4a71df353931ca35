# gleam-link datasheet

gleam-link is a hard-macro optical receiver front end for a microcontroller's infrared link, on
SKY130 (sky130A). A photodiode's current enters at IIN and a single-ended voltage leaves at OUT
into a 200 fF next-stage load: at least 66 dBOhm and 250 MHz at every corner, about 72 dBOhm and
650 MHz at typical. The signal path is a shunt-feedback NMOS TIA (Rf 5 kOhm in polysilicon), a
source-degenerated PMOS post-amplifier whose load is a gyrator-C active inductor (its zero lifts
the response where the TIA starts to roll off), and a low-threshold source follower. A
beta-multiplier bias with a gated start-up feeds every block, and a replica loop (a quarter-size
copy of the TIA's DC path and of the post-amplifier) sets a bidirectional level shift at IIN so
that the post-amplifier's operating point holds over process, supply and temperature. PD powers
every branch down between bursts; the receiver wakes within 400 ns. A small synchronous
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
| IIN | analog in | photodiode cathode; DC set inside, 0.76 (ff) to 0.87 V (ss) (the model bench's .op of the receiver at tt, ss and ff, CI run of 01ba23b) |
| OUT | analog out | drives 200 fF; dark level 0.40 V at tt, 0.355 to 0.444 V at the five corners (model bench, the dark level from the .op, CI run of 01ba23b); falls with light |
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
| process corners judged | tt (1.8 V, 27 C); ss (1.62 V, -40 C, resistors and capacitors high); ss_hot (1.62 V, 85 C, high); ff (1.98 V, 85 C, low); ff_cold (1.98 V, -40 C, low) |
| photodiode (bench model) | current source with 0.5 pF, through 50 Ohm, 200 ps edges |
| load at OUT | 200 fF next stage (the macro's own wiring to its OUT pin is extracted, about 7 fF) |
| VTUNE | 0.9 V nominal; 0.67 to 1.13 V trim range |
| signal | 10 uA peak to peak PRBS7 at 400 Mb/s in the link benches, up to 100 uA pp |
| ambient light | 0 to 50 uA DC photocurrent |

## Results

From one run of `.ci/run` on a clean clone of 01ba23b (`make test`: pytest, the drawn blocks
and macro, `signoff run signoff/gleam-link.toml`, SIGNOFF OPEN with only pending rows failing, and
`signoff run signoff/core.toml`, SIGNOFF OPEN with only gl_wires' LVS, a pending tool item, failing),
the four tables below are the output of `python3 doc/table.py` on that run's `build/signoff/`.

| row | limit | on | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|---|---|
| Transimpedance at 1 MHz (dBOhm), lowest of 30 samples | >= 66 | transistors | 71.69 | 73.53 | 72.49 | 70.06 | 70.65 |
| -3 dB bandwidth (MHz), lowest of 30 samples | >= 250 | transistors | 613.23 | 495.74 | 577.15 | 511.21 | 602.45 |
| -3 dB bandwidth at typical (MHz), stretch | >= 350 | transistors | 649.87 |  |  |  |  |
| Peaking (dB), highest of 30 samples | <= 1.5 | transistors | 0.207 | 0.246 | 0.223 | 0.172 | 0.226 |
| Input noise to 250 MHz (nA rms) | <= 120 | transistors | 93.07 | 76.54 | 91.93 | 104.59 | 92.96 |
| Active power (mW) | <= 6.5 at tt | transistors | 6.16 |  |  |  |  |
| Power-down current (uA) | <= 5 at ff | transistors |  |  |  | 0.056 |  |
| Wake (ns), longest of 30 samples | <= 400 | transistors | 248.08 | 237.9 | 282.99 | 388.95 | 266.19 |
| VPOST, dark (V), lowest of 30 samples | >= 0.9 at ss | transistors |  | 1.21 |  |  |  |
| Output offset, sigma of 30 samples (mV) | reported | transistors | 8.39 |  |  |  |  |
| Bit errors, PRBS7 400 Mb/s | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors, 30 samples | 0 at tt | transistors | 0 |  |  |  |  |
| TIA loop phase margin (deg) | >= 45 | transistors | 79.04 | 76.81 | 73.95 | 87.42 | 84.39 |
| Replica loop phase margin (deg) | >= 45 | transistors | 79.55 | 76.90 | 79.60 | 96.43 | 83.55 |
| Start-up after the supply ramp (ns) | <= 400 | transistors | 6.51 | 0 | 5.35 | 9.44 | 3.59 |
| Wake after PD high 5, 40 or 150 ns (ns), longest | <= 400 | transistors | 240.93 | 229.73 | 275.31 | 370 | 234.53 |
| Gyrator M1 saturation margin (mV) | >= 50 | transistors | 88.88 | 84.36 | 95.61 | 84.13 | 78.77 |
| Post-amplifier saturation margin (mV) | >= 50 | transistors | 281.49 | 79.43 | 109.35 | 445.71 | 455.83 |
| Buffer tail saturation margin (mV) | >= 50 | transistors | 216.51 | 320.22 | 149.96 | 110.27 | 295.99 |
| Input noise at ff, 1.62 V, 85 C (nA rms) | <= 120 | transistors |  |  |  | 118.06 |  |
| Model bandwidth against the transistors (%) | <= 15 | model | 0.786 | 0.463 | 1.18 | 14.24 | 6.87 |
| Model eye opening, PRBS7 400 Mb/s, 10 uA pp (%), stretch | >= 60 | model | 97.37 | 97.18 | 97.28 | 96.92 | 97.20 |
| Buffer output pole with its load (MHz) | >= 1500 | model | 3501 | 3101 | 2867 | 3912 | 4365 |
| Transimpedance at 1 MHz on 5 uA, the pattern's mean (dBOhm) | >= 66 | transistors | 74.24 | 77.77 | 75.48 | 71.53 | 72.86 |
| -3 dB bandwidth on 5 uA (MHz) | >= 250 | transistors | 608.85 | 493.89 | 571.01 | 521.71 | 610.44 |
| Peaking on 5 uA (dB) | <= 1.5 | transistors | 0.217 | 0.255 | 0.249 | 0.133 | 0.22 |
| Input noise to 250 MHz on 5 uA (nA rms) | <= 120 | transistors | 91.81 | 74.84 | 90.41 | 103.53 | 92.03 |
| M2 at the 1 level over its dark current | >= 0.5 | transistors | 0.498 | 0.226 | 0.483 | 0.691 | 0.52 |
| Bit errors on 0 and 20 uA of ambient light, worst | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors on 50 uA of ambient light | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors at 100 uA pp | 0 | transistors | 0 | 0 | 0 | 0 | 0 |
| Bit errors on 50 uA, 30 samples | 0 at tt | transistors | 0 |  |  |  |  |
| Wake with 50 uA of ambient light (ns) | <= 400 | transistors | none | none | none | none | none |
| Wake after 5 ns of PD with 50 uA (ns) | <= 400 | transistors | none | none | none | none | none |
| Start-up with 50 uA (ns) | <= 400 | transistors | none | none | none | none | none |
| Light loop phase margin, slow mode, 20 and 50 uA (deg) | >= 45 | transistors | 88.13 | 89.27 | 87.96 | 86.40 | 88.61 |
| Light loop phase margin, fast mode, 50 uA (deg) | >= 45 | transistors | 117.4 | 126.38 | 114.69 | 108.95 | 118.11 |
| M1 margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 55.39 | 42.58 | 60.10 | 55.66 | 46.79 |
| Post-amplifier margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 246.03 | 47.43 | 72.80 | 417.41 | 423.56 |
| Buffer tail margin at VTUNE 0.6, 0.67, 1.13, 1.2 V, lowest (mV) | >= 50 | transistors | 188.33 | 285.77 | 120.06 | 88.96 | 269.77 |
| Input noise at ff, 1.62 V, 85 C, VTUNE 0.6 and 1.2 V (nA rms) | <= 120 | transistors |  |  |  | 118.96 |  |
| Wake at VTUNE 0.6 and 1.2 V, longest (ns) | <= 400 | transistors | 248.89 | 242.98 | 281.42 | 372.8 | 251.86 |
| Wake at ff, VTUNE 0.6 V, longest of 30 samples (ns) | <= 400 | transistors |  |  |  | 380.65 |  |
| Supply gain OUT/VDD at 1 MHz | reported | transistors | 0.357 | 0.388 | 0.352 | 0.378 | 0.329 |
| Supply gain OUT/VDD at 100 MHz | reported | transistors | 1.56 | 1.60 | 1.50 | 0.943 | 1.50 |
| Supply ripple at the input, 100 MHz (nA per mV) | reported | transistors | 393.6 | 316.09 | 334.6 | 304.29 | 431.85 |

| row | limit | on | figure |
|---|---|---|---|
| Sequencer bench: failed checks | 0 | RTL, Icarus | 0 |
| Sequencer reset test: unknown READY samples | 0 | RTL, Icarus | 0 |
| Routed DRC and antenna violations | 0 | routed, OpenROAD | 0 |
| Worst setup slack, slow and fast, 5 % derate (ns) | >= 0 | routed, OpenSTA | 4.52 |
| Worst hold slack, slow and fast, 5 % derate (ns) | >= 0 | routed, OpenSTA | 0.0735 |

| model figure | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|
| Model bandwidth (MHz) | 654.98 | 549.59 | 603.36 | 603.67 | 675.43 |
| Transistors' bandwidth, same run (MHz) | 649.87 | 552.15 | 610.54 | 528.42 | 632.02 |
| Model peaking (dB) | 0.00242 | 0 | 0.492 | 0 | 0 |
| Transistors' peaking, same run (dB) | 0.174 | 0.173 | 0.186 | 0.115 | 0.186 |
| Model input noise to 250 MHz (nA rms) | 94.89 | 79.00 | 91.78 | 105.32 | 96.34 |
| Transistors' input noise, same run (nA rms) | 93.08 | 76.55 | 91.94 | 104.61 | 92.98 |
| Model eye opening less 7 sigma of noise a side (%) | 71.96 | 78.12 | 72.75 | 68.40 | 72.41 |
| TIA f0 (MHz) | 610.42 | 541.77 | 533.5 | 700.38 | 727.5 |
| TIA Q | 0.695 | 0.721 | 0.772 | 0.568 | 0.614 |
| Gyrator zero (MHz) | 374.77 | 302.94 | 310.44 | 474.56 | 473.85 |
| Gyrator shelf | 1.88 | 1.60 | 1.80 | 2.03 | 1.88 |
| Dark OUT level (V) | 0.397 | 0.444 | 0.356 | 0.355 | 0.441 |
| Offset estimate, M1 and follower thresholds (mV, 1 sigma) | 3.71 | 3.73 | 3.67 | 3.66 | 3.75 |

| drawn cell | area (um2) | its own row, extracted, at the five corners |
|---|---|---|
| gl_tia | 1208 | Zt into the post-amplifier, dBOhm 71.46 to 74.50 |
| gl_postamp | 1177 | gain at 1 MHz 1.06 to 1.29 |
| gl_replica | 6750 | M2's current in NB units 1.42 to 1.72 |
| gl_dcr | 3100 | light-source current on 20 uA of light, uA 6.23 to 10.19 |
| gl_bias | 2296 | NB unit current, uA 12.63 to 30.60 |
| gl_buffer | 814.97 | gain at 1 MHz into 200 fF 0.842 to 0.867 |
| gl_rx | 32009 | Zt at 1 MHz of the extracted macro, dBOhm 70.88 to 74.92 |

The first table's rows are the specification's and the project's sign-off rows. "transistors"
means gl_tia and gl_postamp extracted from their drawn layout (capacitance only) with gl_bias,
gl_replica, gl_dcr, gl_buffer and the top gl_rx as schematics and estimated wire loads between blocks
(values.csv calls that mixed netlist "schematic"); "model" means the Python model fitted at that
corner from block runs of the same netlists; rows with 30 mismatch samples give the worst sample
at each corner, and a row with several points (VTUNE ends, light levels) its worst point; "none"
is a run that gave no figure (a wake that does not settle). The model's bandwidth error is |model - transistors| / transistors against the
whole receiver's own AC run at the same corner, in the same bench. Input noise is integrated from
10 kHz to 250 MHz. The row "Input noise at ff, 1.62 V, 85 C" is a crossing that the specification's
ranges allow and no corner holds (fast transistors with low passives at 1.62 V and 85 C). The rows
not met are on the pending list with their attempts (section Light, trim and supply).

## Curves

All from `make curves` (doc/curves.py), one run of each bench at tt (1.8 V, 27 C), on every block
and the wiring extracted, except the model eye (`make eye CORNER=tt`) and the layout (`make plot`).

![Transimpedance at VTUNE 0.6, 0.9 and 1.2 V](img/transimpedance.png)

Transimpedance from the photodiode model's current to OUT at three VTUNE settings (`signoff sim
signoff/gleam-link.toml ac --corner tt --samples 0 --at vtune_nom=V`): 73.8 dBOhm, 596 MHz and
0.22 dB of peaking at 0.6 V; 72.8 dBOhm, 650 MHz, 0.17 dB at 0.9 V; 71.7 dBOhm, 702 MHz,
0.13 dB at 1.2 V (0.6 and 1.2 V lie just outside the stated trim range). A higher VTUNE gives the gyrator more current: less low-frequency gain, more
bandwidth.

![Input-referred noise current density](img/noise.png)

Input-referred noise current density (`signoff sim signoff/gleam-link.toml noise --corner tt
--samples 0`): 93.1 nA rms from 10 kHz to 250 MHz at tt.

![Wake from power-down](img/wake.png)

Wake (`signoff sim signoff/gleam-link.toml wake --corner tt --samples 0`): PD falls at 200 ns;
the bias starts in 87 ns and OUT enters its 2 % band 241 ns after PD falls at tt.

![Transistor eye](img/eye.png)

The whole receiver on PRBS7 at 400 Mb/s, 10 uA pp (`signoff sim signoff/gleam-link.toml sim
--corner tt --samples 0`): no bit error, an inner eye of 43.6 mV at the best phase, 28.1 mV
after 14 sigma of OUT's noise (sigma 1.10 mV, an estimate from .noise at the pattern's two levels).

![Model eye](img/model_eye.png)

The same pattern through the model (`make eye CORNER=tt`, the model bench at tt): vertical
opening 97.4 %, 72.0 % with seven sigma of the model's output noise (0.73 mV) taken off each edge.

![The macro](../layout/gl_rx.png)

gl_rx, the macro, 188.99 x 169.37 um (32009 um2), drawn by `layout/gl_rx.tcl` from the six
blocks' own scripts and the wiring leaf `layout/gl_wires.tcl` (`make plot`): gl_dcr, gl_tia,
gl_postamp and gl_buffer along the bottom, gl_bias and gl_replica above. Block areas (um2):
gl_tia 1208, gl_postamp 1177, gl_replica 6750, gl_dcr 3100, gl_bias 2296, gl_buffer 815.

| macro pin | edge | layer | place (um, from the lower-left corner) |
|---|---|---|---|
| VSS | left | met2 | y 10.0 to 71.8 |
| VDD | right | met2 | y 56.2 to 161.4 |
| IIN | bottom | met3 | x 84.5 to 84.9 |
| VTUNE | bottom | met3 | x 140.4 to 140.8 |
| OUT | right | met4 | y 57.8 to 58.2 |
| PD | top | met3 | x 27.4 to 27.8 |

`make draw` (or `make layout`, which adds Magic's DRC and netgen) writes `build/layout/gl_rx.gds`
(top cell gl_rx, the blocks and gl_wires its subcells) and `build/layout/gl_rx.lef` (CLASS BLOCK,
the six pins, everything else an obstruction on each layer up to met4); neither is committed.

## Light, trim and supply

The figures in this section come from the CI run of 01ba23b (`.ci/run` on a clean clone, every
block and the wiring extracted), its values.csv and its bench logs.

**Ambient light.** gl_dcr gives the light's DC current back to IIN above a dead zone: on 20 uA of
light it returns 6.2 (ff) to 10.2 uA (ss_hot) (the block row dcr_source), so it rests off below
about 10 to 14 uA, in the dark and at the pattern's own mean, and the dark rows do not depend on
it. On 0, 20 and 50 uA of ambient light the link (PRBS7, 400 Mb/s, 10 uA pp) counts no error at
any corner, with eye margins (the eye less 14 sigma) of 19.4 (ff) to 60.2 mV (ss); on 50 uA it
counts none in 30 mismatch samples at tt; at 100 uA pp it counts none, with margins of 325 mV or
more. Before gl_dcr, OUT reached VSS at 25 uA
(ss) to 50 uA (ff) of ambient light.

| figure | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|
| light loop crossing, slow mode, 20 / 50 uA (kHz) | 22 / 35 | 11 / 21 | 16 / 22 | 21 / 65 | 20 / 40 |
| light loop phase margin, slow mode, 50 uA (deg) | 88.1 | 89.3 | 88.0 | 86.4 | 88.6 |
| light loop crossing and margin, fast mode, 50 uA (MHz, deg) | 10.7, 117 | 9.1, 126 | 7.8, 115 | 11.0, 109 | 18.1, 118 |
| Zt at 1 MHz on 5 uA, the pattern's mean (dBOhm) | 74.24 | 77.77 | 75.48 | 71.53 | 72.86 |
| bandwidth on 5 uA (MHz) | 609 | 494 | 571 | 522 | 610 |
| input noise to 250 MHz on 5 uA (nA rms) | 91.8 | 74.8 | 90.4 | 103.5 | 92.0 |
| M2's current at the 1 level over its dark current | 0.498 | 0.226 | 0.483 | 0.691 | 0.520 |

The slow mode's crossing is the signal path's low corner, under 100 kHz at every corner, so Zt at
1 MHz and the PRBS7 pattern are untouched. Not met: M2 keeps less than half of its dark current
at the pattern's 1 level at ss, ss_hot and tt (the project's 0.5), since gl_dcr leaves the
pattern's 5 uA mean on the path; and a wake, a 5 ns rewake or a power-up with 50 uA of ambient
light present does not settle within the benches' runs (1.5 us, 2.5 us, 2 us after the ramp)
at any corner,
because the fast mode slews the light source's gate too slowly. Both are on the pending list with
their attempts (Design failures, Light and Signal level). How long a wake in ambient light takes was not measured
beyond those runs, so COUNT below holds for a dark wake only.

**Trim range.** The datasheet's VTUNE range is 0.67 to 1.13 V, what the saturation margins hold
at every corner (M1 50.9 mV at ss and 0.67 V; the post-amplifier 50.4 mV at ss and 1.13 V; the
buffer tail 93.6 mV or more). At 0.6 V M1's margin falls to 42.6 mV (ss) and 46.8 mV (ff_cold),
and at 1.2 V the post-amplifier's to 47.4 mV (ss). The noise at fast transistors, low passives,
1.62 V and 85 C is 117.2 nA at 0.6 V and 119.0 nA at 1.2 V. The wake at 0.6 and 1.2 V is
372.8 ns at the longest (ff, 0.6 V), and 380.7 ns at the longest of 30 mismatch samples there;
at 0.67 V it is 380.0 ns at ff (a nominal run; no mismatch samples were run at 0.67 V).

**Decision margin.** A bit is counted wrong when its sample lies within 7 sigma of the slicing
level, sigma being OUT's rms noise from .noise runs at the pattern's 0 and 1 levels (the larger),
integrated to 10 GHz, with the 1 level's shot noise added. It is an estimate from .noise: ngspice's
devices are silent in transient.

**Supply.** Supply ripple reaches OUT amplified at 100 MHz (psrr bench, AC on VDD; reported, no
bound):

| figure | tt | ss | ss_hot | ff | ff_cold |
|---|---|---|---|---|---|
| OUT/VDD at 1 MHz | 0.357 | 0.388 | 0.352 | 0.378 | 0.329 |
| OUT/VDD at 100 MHz | 1.56 | 1.60 | 1.50 | 0.943 | 1.50 |
| input-referred at 100 MHz (nA per mV) | 394 | 316 | 335 | 304 | 432 |

## Setting COUNT

READY rises on the (COUNT + 3)rd rising CLK edge after PD falls (two edges of the synchroniser,
then the count), that is between COUNT + 2 and COUNT + 3 clock periods after PD falls; it falls
as soon as PD or POR rises. For OUT to be valid when READY rises:

    COUNT >= ceil(t_wake / T_CLK) - 2

With the longest wake measured, 388.9 ns (the dark wake row's worst of 150 runs, ff, in the CI
run above; at ff and VTUNE 0.6 V the worst of 30 mismatch samples is 380.7 ns), and with the
specification's bound of 400 ns for margin:

| CLK | T_CLK | COUNT from 388.9 ns | COUNT from 400 ns |
|---|---|---|---|
| 100 MHz | 10 ns | 37 | 38 |
| 50 MHz | 20 ns | 18 | 18 |
| 32 MHz | 31.25 ns | 11 | 11 |
| 16 MHz | 62.5 ns | 5 | 5 |
| 8 MHz | 125 ns | 2 | 2 |

The sequencer's bench (`make seq`) runs with 100 MHz and COUNT 34 around a wake model of
354.6 ns, the longest wake before the trim range was judged, and fails with COUNT 33 (a check run
once outside CI); it has not been rerun around 388.9 ns. The counter saturates at 255,
so COUNT up to 255 (2.57 us at 100 MHz) holds READY high for as long as PD stays low.

## Power-up

With PD held low through a supply ramp of 0 to VDD in 10 us, OUT is within 2 % of its dark level
at most 9.4 ns after the ramp ends (startup row, ff, CI run of 01ba23b). gl_seq's READY needs POR (or PD) high while
the supply comes up; it then rises COUNT + 3 edges after both are low.

## Not covered

- The gyrator's own M1-M2 loop has no loop-gain figure; the extraction is capacitance only, so
  the post-amplifier's gate resistance (a pole near 2.5 GHz by hand) is not simulated.
- The model: its noise takes gamma = 1 for the TIA's short devices, unfitted; its offset is an
  estimate from two devices' threshold mismatch (3.7 mV against 8.1 mV over 30
  transistor samples at tt); it shows no peaking where the transistors show 0.1 to 0.2 dB, except
  0.32 dB at ss_hot.
- VTUNE's pin current reads 0 nA: the kit's models carry no gate leakage.
- The plan's noise margin, 110 nA at every corner, the crossing and both VTUNE ends, is not met:
  118.1 nA at fast transistors, low passives, 1.62 V and 85 C, and 104.6 nA at ff (three attempts
  in Design failures, Light); the rows hold the specification's 120 nA.
- At slow transistors, low passives, 1.62 V and -40 C (a crossing run once outside CI, with
  gl_dcr; Design failures, Crossings) the post-amplifier keeps 49.7 mV of saturation margin
  against the project's 50 mV (the device is still saturated; three attempts recorded in Design
  failures, Crossings); every other crossing figure holds.
- The sign-off does not run LVS on gl_wires, a leaf that holds no device ("the schematic holds
  no device"; on the pending list with a 'tool:' reason); `layout/check.sh` (Magic's extraction
  and netgen: its pins match, and every extracted node is exactly one port) stands in, and the
  macro's own LVS covers the wiring whole.
- The extraction is capacitance only; the rows on extracted leaves see gl_wires' capacitance to
  the substrate but not its coupling to the blocks under it (about 2 fF more on TOUT in the flat
  macro's extraction, which only the macro's own row sees).
- The crossings run once outside CI (Design failures, Crossings) were run before gl_replica,
  gl_dcr, gl_bias and gl_buffer were drawn.
