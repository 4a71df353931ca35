# Design failures

Each entry is a failure met while designing, with its cause and the fix that went into the
circuit or the benches. Figures are from single-bench `signoff sim signoff/gleam-link.toml BENCH
--corner C --samples 0` runs, or from scratch decks built on the same corner headers (named so
below) that were run while each block was designed.

## TIA

- **Q too high without a pull-down.** The first TIA gave Q = 0.656 at tt, so the receiver peaked
  once the gyrator was added. The open-loop gain of the input stage was too high for the input
  capacitance. A 5 kOhm res_high_po load from TOUT to VSS (XRPD1 to XRPD5) holds the open-loop
  gain near 11, and Q fell to 0.574. Re-mirroring the input instead was rejected because it added noise.
- **Noise integrated on a coarse grid.** With `dec 20` the integrated input noise read about 7 %
  low against a fine grid. The noise bench now runs `dec 100`.
- **VLS cannot be built at ss.** The level shift ILS needs a VLS reference about 0.05 V below VSS
  at the slow, cold corner. With ILS fixed at its tt value (the replica is not built yet) the
  receiver dies at ss. Closed by the replica loop (DC window and replica loop, below).
- **Worst Q corner.** The highest Q is at ss, not at ff_cold as planned. The open-loop gain A
  drops below 8 at ff. The loop-gain bench now gives the TIA loop 11 at tt and a phase margin of
  72.7 deg or more at every corner, and peaking stays under 0.3 dB with mismatch.

## Post-amplifier and gyrator

- **M1 nearly off.** The first divider and M1 size left M1 close to cut-off and the shelf near
  0 dB. M1 was widened to 14/0.15 and R_Y set to 3.3 kOhm.
- **Shelf low with MP at L = 0.15.** The input device's output resistance loaded VPOST. L = 0.18
  fixed it.
- **Y current mirror drifted.** At L = 0.15 channel-length modulation moved I_Y with VPOST. The
  mirror now runs at L = 0.5.
- **No headroom for the trim.** The VTUNE trim device ran out of V_DS. The reference diode XMPG
  was widened so PG sits higher.
- **Series switch leaked.** The PD series pfet at L = 0.15 leaked 0.43 uA at ff, 85 C. At
  L = 0.25 it leaks near 0.1 nA.
- **Gain depends on TOUT.** Post-amp gain runs from 0.72 to 2.3 as TOUT goes from 0.55 to 0.70 V,
  and MP is in triode at ss (gain 0.51). Closed by the replica loop: post_gain 1.06 to 1.30 over
  the corners.

## Bias and buffer

- **Start-up locked at ss.** The start-up injector returned to VN and held VN and VP together near
  0.6 V at ss. It now sinks to VSS.
- **PB settled in 224 ns.** A single large reference device settled too slowly behind its filter.
  NB and PB are now built from unit references, so each line settles well inside the wake budget.
- **Reference currents short at tt.** The PB and VLS references carried less than their unit
  count because their mirrors run at low V_DS. Small trim devices (XMPBST, XMLST) make up the
  difference at tt only.
- **Filter corner vs wake.** Bias-line filters near 5 MHz could not meet the wake row. The
  corners moved to about 10 MHz (NB, PB) and 17 MHz (VLS). This departs from the plan's DR8
  budget and costs noise from the bias core, which the noise bench shows.
- **VLS noise over budget.** The VLS line into ILS gives about 101 nA at the input standalone
  (62 nA below 1 MHz, mostly flicker) against the 20 nA that DR7 allows for a fast VLS pole. In
  the whole receiver the ILS share is small (5 % at tt), but the bias core's share is not. VLS now
  comes from the replica loop's capacitor node, and the bias core was quietened (below).
- **Buffer tail in triode at ss.** With VPOST at 0.9 V at ss, OUT is 0.12 V and the tail is out
  of saturation. With VPOST near 1.25 V at ss the tail keeps 317 mV of margin there.
- **Drawable core resistors moved the ff current.** The ten bias resistors at w = 1 um and the
  buffer's 20 um tail resistor have no generator width (DR25). Redrawn at 1.41 um (core), 0.69 um
  (line filters) and four 5.73 um units (tail), each value held at tt, but the core units, alone,
  read 4.91 kOhm at ss and 3.97 at ff against 4.90 and 3.98: the head resistance, which has no
  temperature coefficient, and the width bias weigh less at 1.41 um. At ff that is 0.5 % more NB
  current, and the noise at fast transistors, low passives, 1.62 V, 85 C rose from 119.99 to
  120.08 nA, over its limit (`signoff sim signoff/gleam-link.toml noise --corner ff --at vdd=1.62
  --at temp=85 --samples 0`, the run folder's deck with the cells swapped). At 0.69 um a unit
  drifts the other way, so four units of each in parallel hold 4.47, 4.89 and 3.98 kOhm: 119.92 nA,
  and NB's unit current within 0.2 % of the first cut at tt, ss and ff.

## Whole receiver

- **Dead at ss.** With ILS fixed and TOUT not tracking the corner, the post-amp current is wrong
  at every corner but tt: at ss the AC response has no -3 dB crossing and the output sits near 0 V;
  at ff M1 leaves saturation (m1_sat -112 mV). The cause and the fix are the replica loop that
  sets VLS, built in this revision (below).

## DC window and replica loop

These were met while closing the corners. The scratch decks below added an ideal current into
IIN or ideal buffers on a bias line, in a copy outside the project, to find a requirement; no
such element is in the cells or benches.

- **Net level shift needed at each corner.** A scratch `.dc` sweep of an extra current into IIN
  on the first cut showed that M2 reaches its design current only for about +85 uA (ss), +30 uA
  (ss_hot), -37 uA (ff_cold) and -105 uA (ff) on top of the fixed ILS. The fix is the
  bidirectional level shift (a degenerated source from VLS and a fixed degenerated sink at IIN)
  and the replica loop that sets VLS.
- **Replica current off by 22 % at tt.** The quarter-size replica first used the main devices'
  widths over four with other finger counts. The kit's model moves a finger's current with the
  finger count (20.5, 18.9 and 23.3 uA for 2 um fingers at nf 1, 2 and 4 to 8 in one scratch
  bias), so the copies did not track. Every matched device of gl_tia, gl_postamp and gl_replica
  is now a single-finger unit that the main block repeats four times and the replica once. Main
  and replica currents then agree to the microampere at all five corners.
- **Replica M2 drain.** With the replica's M2 draining into its sense diode (0.68 V) and the
  main M2 into VSS, the two V_SD differed and VPOST differed by 35 to 73 mV at tt (L = 0.15). The
  main M2 now drains into four copies of the sense diode.
- **Sink too weak.** A regular-Vt sink from NB with 10 kOhm gave 13 uA at tt; an lvt sink with
  8 kOhm gave enough but left the source nearly off at ff, where the loop then had almost no gain.
  The sink is now a regular-Vt device with 5 kOhm: NB less Vt tracks the process, so it sinks
  less at ss, where the source is short of headroom, and more at ff.
- **Source out of range at ss.** The loop railed at ss (VLS at 0 V, source 88 uA, then 111 uA)
  because the level-shift PMOS reaches |Vt| = 1.08 V at ss and -40 C. The source is now four
  22.5/0.5 units on their own well, degenerated by 2 kOhm, and reaches its target at ss.
- **Noise 123 to 181 nA.** The first closed loop missed the noise row at every corner. Cleaning
  one bias consumer at a time in scratch decks made the total worse (the NB and PB noise reaches
  the input by several paths that partly cancel); cleaning NB and PB together gave 108 nA at
  ff_cold, with most of the rest from the replica inside a fast loop and from the 20 kOhm VLS
  filter resistor (kT/C on 0.44 pF seen through the 2 kOhm source). Attempt 1: one 8 pF loop
  node as the VLS line (no filter resistor) and NB and PB filters near 5 MHz: 87 to 154 nA.
  Attempt 2: the regular-Vt sink above: 89 to 165 nA. Attempt 3: the beta-multiplier core built
  as eight cores in parallel (the same current density, 2.8 times less relative noise): 79 to
  106 nA, met at every corner; 92 to 106 nA after the wake changes below, in the CI run. The replica's share was still 42 % at tt then, over the 20 nA that the
  plan budgets for it; the line filters under Crossings cut it.
- **Wake 715 ns at ff.** With VLS clamped to VDD in power-down, at ff the replica's M2 starts
  near 80 % of its target, so neither a boost on a "half current" detector nor the integrator
  moves VLS quickly through the range where the source is off. A threshold raised to 0.8 of the
  target left its detector node at 0.33 V, short of the boost switch's threshold. The fix drops
  the boost: the level-shift sources get PD switches of their own, VLS rests at VSS, and at wake
  the replica's M2 starts far above its target, so its own excess current slews VLS up.
- **Wake overshoot at ff.** Released at once, VLS overshot to 1.77 V while the TIA load was
  still off (PB not up), and then crept back (wake 430 ns). A ratioed inverter on NB now holds
  VLS at VSS until NB is up, the PB filter is back at 7.5 kOhm, and the integrator's up and down
  currents are four times the first values: wake 152 to 284 ns at the five corners.

- **Replica loop unmeasured after the merge.** The first replica loop-gain run read -90 dB at
  every corner: the stb deck came from a branch where benches/common.spice still held the supply
  sources, which the link and power-up benches had moved to benches/supply.spice, so the deck had
  no supply and its operating point failed. The deck now includes benches/supply.spice.

## Crossings

The crossings were run once outside CI. Slow transistors with high passives at 1.98 V and -40 C
is the ss corner at another supply, so signoff runs it (`signoff sim signoff/gleam-link.toml BENCH
--corner ss --at vdd=1.98`). Slow transistors with low passives at 1.62 V and -40 C is no corner
with another supply or temperature: it runs as the ss run folder's own deck (extracted core) with
the low resistor and capacitor model files in place of the high ones, and the bench's post step
on its output (scratch runner). The figures below and on the pending list are from those runs of
the last revision; the first runs used a tt deck with the crossing's header in front.

- **Crossings at the wrong supply.** The first crossing runs took the bench body from a tt run
  folder, which sets `.param vdd=1.8` after the header, so every crossing ran at 1.8 V: the noise
  at fast transistors, low passives, 1.62 V and 85 C read 122.0 nA, where signoff's own run at that
  point (`--corner ff --at vdd=1.62 --at temp=85`) gives 128.9 nA on the extracted core. The
  runner now drops the body's supply line.
- **Noise 128.9 nA at fast transistors, low passives, 1.62 V, 85 C.** Above the 120 nA limit,
  with the replica at 42 % of it: inside the replica loop's bandwidth (tens of MHz) the replica's
  own noise moves VLS N-fold. Attempt 1: a gate capacitor on PG, which carries the I_Y
  reference's noise to both mirrors (four 10/6 PMOS units: 2 pF by gate area, about 1.4 pF in the
  model's .op): 126.6 nA (schematic), no wake cost; 10 pF by gate area took ss_hot's wake to
  493 ns. Attempt 2: an RC between the loop's node and the main TIA's source gates, outside the
  loop, with the PG capacitor: 16 kOhm and 1 pF gave 120.6 nA (schematic, ideal R and C); 12 kOhm
  and 1.5 pF (kit devices) 119.9 nA (extracted), with every wake 40 to 70 ns longer. Attempt 3: the NB line filter at half its
  resistance and 3.25 times its capacitance, with a four-unit reference: 113.0 nA, but wake 402 ns
  at ff and 333 ns at ss and ss_hot. Adopted: attempt 2 at 9 kOhm and 2 pF (MIM) with the PG
  capacitor, in gl_replica: 119.35 nA there to 245.5 MHz (119.99 nA to 250 MHz, Measurement; project row noise_crossing), 94 nA at tt (from 106),
  and the longest wake 354.6 ns of 150 at ff (from 292). Noise and wake trade along the same
  filter corners; no point tried gave more than 1.5 nA of margin with a wake under 370 ns.
- **Post-amplifier margin 38.9 mV at slow transistors, low passives, 1.62 V, -40 C.** Against
  the project's 50 mV (the device stays saturated). Low passives raise the beta multiplier's
  current, so M1's V_GS and with it VPOST rise (1.249 V), while the low supply holds the
  post-amplifier's source down, so its V_SD shrinks. M1's margin is Y less its V_DSAT, and Y is
  VPOST less M2's V_SG, so moving VPOST trades the two margins, and the lowest M1 margin is 79 mV
  (ff_cold). Three attempts, each in main and replica, on the schematic (34.3 mV there before):
  attempt 1, the degeneration as three units instead of two: 41.0 mV, but M1's margin at ff fell
  to 38.7 mV; attempt 2, a divider of k 0.607 (the three lower units 2.5 um long instead of 2.4):
  39.2 mV, VPOST only 2.7 mV lower, M1's margins 7 to 8 mV lower at every corner; attempt 3, the
  post-amplifier's units 27 um wide instead of 22.5: 36.7 mV, VPOST 8 mV higher. None adopted;
  listed under the pending key crossings with the extracted figure.
- **Crossings rerun with gl_dcr.** The same runs on this revision (`signoff sim
  signoff/gleam-link.toml BENCH --corner ss --at vdd=1.98` and `--corner ff --at vdd=1.62 --at
  temp=85` for wake, ac and noise; the ss run folder's decks with the low resistor and capacitor
  files for slow transistors, low passives, 1.62 V, -40 C). There the post-amplifier's margin is
  49.7 mV against 50 (38.9 mV in the run before gl_dcr; the cause of the change was not traced), M1's 108.0 mV, the
  tail's 262.7 mV, wake 167.8 ns, Zt 73.5 dBOhm, bandwidth 560 MHz, peaking 0.03 dB, noise
  89.3 nA. Slow transistors, high passives, 1.98 V, -40 C: noise 76.3 nA, Zt 74.9 dBOhm, bandwidth
  682 MHz, peaking 0.20 dB, wake 246.7 ns, margins 82.2 mV or more; M1's margin at VTUNE 0.6 V is
  46.8 mV there, outside the stated trim range (54.0 mV at 0.67 V). Fast transistors, low
  passives, 1.62 V, 85 C: noise 118.4 nA (row noise_crossing), Zt 70.3 dBOhm, bandwidth 379 MHz,
  peaking 0.18 dB, wake 218.9 ns, margins 91.1 mV or more. The three earlier attempts stand; the
  post-amplifier's margin stays under the pending key crossings.
- **A stale crossing figure.** The review status gave M1's margin at slow transistors, low
  passives, 1.62 V, -40 C as 62.9 mV, from an earlier run that this revision does not reproduce;
  the rerun of the wake bench described above gives 104.3 mV, and the other crossing figures on
  the pending list were replaced by the reruns' figures (noise 76.4 nA, not 76.5, and the like).
- **Zt and noise at slow transistors, low passives, 1.62 V, 85 C.** The crossing that no run had
  taken (the crossing runs paired slow transistors with low passives only at -40 C, and every corner
  pairs them with high passives): Zt at 1 MHz 68.5, 66.7 and 64.8 dBOhm and noise 123.2, 130.7 and
  141.3 nA at VTUNE 0.67, 0.9 and 1.13 V (`signoff sim signoff/crossing.toml ac|noise --corner
  ss_lowrc_hot --samples 0`, every block extracted). Cause: the post-amplifier's four input units
  were in triode there, V_SD 0.21 V against a V_DSAT of 0.26 V at 192 uA a unit (margin -17 to -76
  mV over the three VTUNE points, wake bench on a scratch configuration with that corner), so its
  gain at 1 MHz fell to 0.67. Low resistors raise the NB-derived sink and M2 currents (as 1/R^2) and
  the divider's (as 1/R), and the slow device at 85 C needs the most V_DSAT for them, while VPOST
  stays near V_GS(M1)/k and the source sits 0.19 V under the supply. Every lever on that headroom (a
  wider device, less current, less drop in the switch or Rs) raises TOUT by what it gains, and at ff
  TOUT had 14 mV left before the level-shift source is fully off (VLS 1.24 V, 3.6 uA). In scratch
  operating points of the schematic, the post-amplifier's units at 30 um, its sink halved or the
  divider at twice its resistance each drove the replica loop to its rail at ff (source off, VLS 1.6
  to 1.7 V; M1's margin there fell from 84.7 mV to 24 to 55 mV, and to -14 mV with two of them
  together). Fix: the VPOST sink from eight NB units to four half-width units (38 uA at tt), which
  takes 100 (ss) to 200 uA (ff) off the post-amplifier, and the level-shift sink as lvt 6/0.5 units
  in gl_tia and gl_replica, which carries 59 uA at ff instead of 36 with the same RSK, so VLS at ff
  stays at 1.24 V (scratch operating points). With it: Zt 70.1, 69.2 and 68.2 dBOhm and noise 108.7,
  110.5 and 113.1 nA at the crossing; at the corners noise 72.3 to 97.7 nA, the ff wake 362.8 ns at
  the longest of 30 samples (388.9 before), power 5.84 mW at tt (6.16), the post-amplifier's margin
  at VTUNE 1.2 V 96.8 mV at ss (47.4), the noise at the ff, 1.62 V, 85 C crossing 111.1 nA (118.1),
  and M2's light ratio at tt and ss_hot over 0.5 (`signoff run` of the three configurations on this
  revision). The output offset's sigma over 30 samples rose from 8.4 to 11.5 mV (reported, no
  bound); the cause was not traced. Not taken: the post-amplifier at 30 um with its sink at four NB
  units and an 8/0.5 lvt level-shift sink met the crossing as well, but its higher gm took M2's
  light ratio at ss from 0.231 to 0.195 (scratch); a regular-threshold sink raised by a shorter RSK
  (3 or 4 units) cost 2 to 6.5 nA of noise at the ff crossing (scratch).
- **The other crossings with every block drawn.** Rerun once with this revision: slow transistors,
  low passives, 1.62 V, -40 C (a scratch configuration with that corner, wake, ac and noise): the
  post-amplifier's margin 115.3 mV (49.7 before gl_replica, gl_dcr, gl_bias and gl_buffer were drawn
  and the sink was cut; 150.7 and 88.2 mV at VTUNE 0.67 and 1.13 V), M1's 110.7 mV, the tail's 261.6
  mV, wake 167.0 ns, Zt 74.4 dBOhm, bandwidth 652 MHz, peaking 0.04 dB, noise 80.9 nA. Slow
  transistors, high passives, 1.98 V, -40 C (`signoff sim signoff/gleam-link.toml BENCH --corner ss
  --at vdd=1.98`): noise 73.6 nA, Zt 74.5 dBOhm, bandwidth 684 MHz, peaking 0.49 dB, wake 236.3 ns,
  margins 82.4 mV or more at the nominal VTUNE (M1 54.2 mV at 0.67 V). Fast transistors, low
  passives, 1.62 V, 85 C (`--corner ff --at vdd=1.62 --at temp=85`): Zt 70.1 dBOhm, bandwidth 445
  MHz, peaking 0.19 dB, wake 216.2 ns, margins 91.1 mV or more; its noise is the project row
  noise_crossing.
- **Wake 425 ns at fast transistors, high passives, 1.98 V, -40 C.** No crossing run had paired
  fast transistors with high passives (every corner pairs them with low ones). There the wake was
  484.6, 425.4 and 379.2 ns at VTUNE 0.67, 0.9 and 1.13 V (`signoff sim signoff/crossing.toml wake
  --corner ff_highrc_cold --samples 0`, every block extracted; row crossing_wake). Cause: the
  bias-ready hold released VLSO at NB 0.47 to 0.56 V, about 60 % of its final value (lvt 4/0.5
  detector). NB settles through its 30 kOhm filter for about 200 ns, and PG, which follows NB, with
  it, so the replica's I_Y and TIA load lagged and its M2 ran above target with the sources already
  off: VLSO wound up to 1.62 V, 0.69 V over its operating point, and came back at about 3 V/us,
  since with the sources off the replica's M2 still carries about 65 % of its target against the
  four NB pull-down units. Since the level-shift sink became lvt, VLS's operating point there lies
  inside the sources' range, so the overshoot has to be undone. Fix: the detector's pull-down is a
  regular-Vt 0.42/1 device, which trips at NB 0.66 to 0.72 V (0.09 to 0.2 V under its final value,
  as NB's Vt tracks): 309.3, 277.2 and 250.4 ns at the crossing, the five corners' wake 280.5 ns at
  the longest of 150 runs (362.8 before), the trim mismatch row 304.3 ns (383.3), rewake 265.9 ns
  (`signoff sim signoff/gleam-link.toml wake rewake powerup --samples 30`). Not taken (scratch
  runs, the schematic replica over the extracted blocks, 423.0 ns at the nominal VTUNE before): the
  loop capacitor halved, 386.5 ns alone and 348.6 ns with the new detector against its 332.0 (the
  fast up slew winds up faster); a 0.42/1.5 detector, 4 to 34 ns shorter with 7 to 16 mV less NB
  margin. Layout: the first redraw gave 12 DRC errors and NB shorted to PD, since the narrow
  device's drain and source buses both fell at its middle and the NB line, drawn at its gate,
  moved down among the row's straps; the source is now led to the ring and the NB line keeps its
  height. The second left the RDY strap at the PD strap to XMCL's lower gate (2 metal-2 spacing
  errors); it now runs 0.6 um higher. Measurement: the first scratch runner lacked signoff's ngspice
  start-up lines (hsa compatibility) and gave 342.0 ns where signoff gives 425.4; it now uses them. In the CI run of 655c21b other figures moved a little against 7d67a07's:
  the noise up to 0.12 nA (97.8 nA at ff, 113.2 nA at the slow crossing), the lowest Zt sample
  from 69.95 to 69.70 dBOhm (ff), the offset's sigma from 11.5 to 11.1 mV; the cause was not
  traced.
- **M1 in triode at fast transistors, high passives, 1.98 V, 85 C.** Found with the run above
  and not mended here (pending; `signoff sim signoff/crossing.toml wake --corner ff_highrc_cold
  --samples 0 --at temp=85`): M1's margin is -35.8 to -6.4 mV over the trim range, with the
  level-shift sources off and the replica loop at the end of its range; the same figure before
  the detector changed.

## VTUNE trim range

The rows at VTUNE 0.6 and 1.2 V (DR24) from `signoff sim signoff/gleam-link.toml wake --corner C
--samples 0 --at vtune_nom=0.6,1.2` at the five corners; the attempts below were tried as signoff
runs of a changed gl_bias, or as the saved run folders' own decks (extracted core) with the
schematic cells swapped and the sign-off's .spiceinit (scratch).

- **M1 margin at VTUNE 0.6 V and post-amplifier margin at 1.2 V.** M1 keeps 42.6 mV at ss and
  46.8 mV at ff_cold at 0.6 V, the post-amplifier 47.4 mV at ss at 1.2 V (50 mV asked). VTUNE moves
  I_Y, so Y and with it VPOST: M1's margin falls at the low end, the post-amplifier's at the high
  end, and at ss their sum (V_S less M2's V_SG and the two V_DSAT, 160 to 167 mV) is about 10 mV
  short of holding both at both ends. Attempt 1, NB's units about 2.5 % low (a 0.42/2 trim diode
  beside the NB reference): post-amplifier 55.1 mV at ss and 1.2 V, noise at the ff crossing
  118.0, 118.6 and 119.2 nA at 0.6, 0.9 and 1.2 V (scratch), M1 40.9 mV at ss and 0.6 V; but at ff
  the weaker sink leaves the replica's level-shift source nearly off (VLS 1.49 V at 0.6 V), and
  the replica loop's gain falls from 22.1 to 6.4 dB, its crossing from 4.43 to 0.74 MHz (stb bench
  at ff), with OUT still drifting 0.10 mV/us at the end of the wake run at 0.9 V. Not adopted. Attempt 2,
  every bias current about 6 % lower (core units 3 % longer, scratch): post-amplifier 53.7 mV at
  ss and 1.2 V, M1 41.1 mV at ss and 0.6 V; at ff VLS reaches 1.50 to 1.57 V, the loop loses M2's
  current (54.5 uA in the replica's M2 at 0.6 V) and M1 falls to 45.7 mV there. Not adopted.
  Attempt 3, in a scratch copy of gl_replica only, M2's target lowered from 1.6 to 1.33 NB units
  (24 up-mirror units in place of 20): M1 47.9 mV at ss and 58.8 mV at ff_cold at 0.6 V,
  post-amplifier 64.6 mV at ss and 1.2 V; with 28 units (1.14 NB units) M1 51.6 mV at ss, every
  margin at least 51.6 mV at both ends; in both the loop rails at ff at 0.6 V (VLS 1.59 and
  1.67 V, the replica's M2 at 48.6 uA against targets of 40 and 35 uA). Not committed: gl_replica's
  target is being changed for M2's current under light, and the level shift has no room at ff.
  Left failing. With this revision every margin holds from VTUNE 0.67 to 1.13 V at the five
  corners (`--at vtune_nom=0.67,1.13`: M1 50.9 mV at ss and 53.8 mV at ff_cold at 0.67 V, the
  post-amplifier 50.4 mV at ss at 1.13 V; the scratch .op gives 49.6 mV for M1 at ss at 0.66 V and
  49.9 mV for the post-amplifier at 1.14 V).
- **Noise at the ff crossing above 0.92 V.** The noise at fast transistors, low passives, 1.62 V
  and 85 C rises with VTUNE: 119.17 nA at 0.6 V, 119.92 at 0.9, 119.99 at 0.92, 120.02 at 0.93,
  120.60 at 1.13 and 120.67 at 1.2 (`signoff sim signoff/gleam-link.toml noise --corner ff --at
  vdd=1.62 --at temp=85 --at vtune_nom=... --samples 0`). Attempt 1 above took it to 119.2 nA at
  1.2 V, at the cost of the replica loop's gain at ff. No fix here; the noise margin (DR23, DR32)
  is the DC loop's work.

## Drawn core

- **Generator cells without contacts.** With `units microns` set, the kit's generators
  measured their own boxes in the wrong unit and skipped every mcon ("Mcon width must be at
  least 0.17um"). The layout scripts leave Magic in internal units and writes every
  coordinate with a `um` suffix.
- **Via1 on a finger strip.** A 0.26 um via1 on the generator's 0.23 um source or drain strip
  broke the one-direction metal1 enclosure (704 errors). Each via1 now gets its own 0.26 by
  0.32 um metal1 pad, long along the strip.
- **Metal notches.** 0.37 um via pads on 0.34 um buses left 0.015 um steps that Magic counts
  as metal2 spacing errors. Buses and straps are 0.4 um wide, so every pad sits inside them.
- **Gate via over a 1 um device.** On a 1 um wide switch the gate's via stack came within
  0.09 um of the source bus on metal2. The gate bar is stretched past the drain column and the
  stack sits there.
- **Wells of one supply.** XMCLP's small well sat under 1.27 um from XMPG's; one nwell now
  covers the whole VDD row of the post-amplifier.
- **C_Y on the degeneration.** XMCY overlapped the RSA/RSB guard ring. The gyrator column
  (and with it the divider and R_Y array) is placed from the degeneration's right edge.
- **Hierarchical extraction lost resistors.** `ext2spice hierarchy off` on the GDS dropped the
  generator cells' resistors, so netgen saw 5 devices. The designer's LVS extracts a
  flattened copy, as signoff does.
- **XRLS could not be drawn.** The first cut's level-shift resistor (w = 1 um) has no
  res_high_po generator width; the script draws it as one 0.69 um unit, l = 9.35 um, of the same
  resistance, and gl_tia's LVS failed on that size alone. The closed DC window replaced the level
  shift with 1.41 um units.
- **Drawn to the first cut.** The first script drew the first cut's gl_tia and gl_postamp; the
  closed DC window rebuilt both cells from single-finger units while it was drawn. Both sections
  were redrawn to the unit netlists, every finger at its schematic unit's W and L (the extracted
  netlist is simulated finger by finger).
- **Gate pads under the minimum area.** The generator's single-finger gate contacts on the 1 um,
  L = 0.15 switches (XMPD in gl_tia; the PD and PDB switches in gl_postamp) were left as metal1
  pads under the minimum area where a bar covered only one side (met1.6). Both sides get bars.
- **Dummy columns off VSS.** Shortening the input device's drain metal also shortened its outer
  dummy columns, which fell off the VSS bus, and LVS failed. A metal1 strip ties them back.
- **TOUT 44.6 fF in gl_tia.** With the generator's full-length drain metal, most of TOUT's
  capacitance was coupling inside the 20-finger load (22.5 fF to VDD, 8.3 fF to PB). The drain
  metal on TOUT and IIN now reaches only as far as its bus: TOUT 32.7 fF, of which the load and
  input devices alone extract about 27 fF, so about 6 fF is wiring. The first cut's 51 fF was
  mostly inside its load too (one of its 25-finger rows alone extracts 16.5 fF), not wiring.
- **SW column against VSS.** In gl_postamp the SW drop onto the degeneration's pad was 0.245 um
  from the pull-downs' VSS column on metal3. It moved 0.1 um onto the pad's edge.
- **R_Y ended on the wrong pad.** Four units in series end on their top pads, but VSS was taken
  from RY4's bottom pad; netgen saw one resistor and one net too many. VSS now comes from the side
  that the series routine returns.
- **TOUT beside VPOST.** VPOST's metal3 column ran 0.3 um from TOUT's for 17 um: 3.65 fF of
  TOUT's 8.24 fF went to VPOST, multiplied by the stage's gain. VPOST's column moved between the
  post-amplifier and the sink and TOUT's narrowed: 6.95 fF, 2.12 fF of it to VPOST.
- **Y beside G1.** M1's G1 and Y columns 0.7 um apart gave 2.25 fF between them; M1's VSS column
  now runs between: 0.56 fF.
- **Rails past the cell.** The supply rails were drawn as 0.8 um wires whose ends stood 0.4 um
  past both sides, which the area figures counted. They are rectangles within the cell now.
- **Series-switch fault on the schematic only.** Once gl_postamp was drawn, the fault that takes
  out the post-amplifier's series switch still patched only its schematic: the drawn cell no
  longer matched it, and the fault's wake run at ff had no operating point, so the fault was not
  caught (CI run of e0794f5). The patch now takes SW onto VDD in the schematic and, with a
  local-interconnect strap across the switch's first finger, in the layout too; the patched cell
  still matches, and the power-down current reads 2544 uA at ff.
- **Fault patches on comment lines.** Bringing the series switch's and the start-up pull-up's
  comments to the .op (about 90 Ohm, 1.4 uA) broke the no_series_switch and no_startup patches,
  whose context holds those lines (`git apply --check` failed). Both were regenerated from
  patched copies carrying the new comments; all four fault patches apply.
- **Noise groups after extraction.** Extraction renumbers the drawn devices, so the noise
  bench's share groups by device name found nothing. They are now nets (`xtia/RFI`,
  `xtia/LS`), resolved in each run's own netlist. The old level-shift pattern `xtia.xmls` had
  also matched XMLS, the 19th unit of the TIA's load: at that revision the level-shift share at
  tt was 17.35 %, not 17.40 %.

## Drawn blocks

gl_replica and gl_dcr, drawn by `layout/gl_replica.tcl` and `layout/gl_dcr.tcl`; the failures
below were caught by the designer's check (`make layout`: Magic's DRC, then netgen).

- **The replica's input gates on VSS.** The input device's top gate bar, stretched sideways to
  RI's spine, ran over the right-hand dummy's top contact, which is tied to VSS; LVS found both
  input fingers gated by VSS. The two gate bars now meet in an m3 stub at the device's middle, and RI reaches
  that stub in m2.
- **A row placed on the previous row's height.** The ready detector's row reused the height left
  by the pull-downs beside the load, so the NB line passed under XMRDN and XMSINK and missed
  their gates (netgen: one NB gate alone). Each row now sets its own height.
- **PD on RT.** XMPDV's gate was joined to XMTPD's by an m2 jog that crossed RT's line into the
  post-amplifier's gate. The two gates are joined in m1 beside the devices.
- **A li bridge on two ring corners.** XMCL's guard ring stands left of R_Y's ring, and a
  vertical li bridge between them sat on both rings' corners (li spacing). XMCL's ring is joined
  sideways to XMRDN's.
- **A comment read as a property.** netgen took "k = 3/5" in RDA1's comment for a parameter
  (property error in the designer's LVS). The comment says "k of 3/5".
- **Series devices shorted by one bus.** The slow tail's six fingers each got one m2 bus over both
  columns, which shorts each device (XMTS); each column now has its own via.
- **Five shorts in gl_dcr, each from two wires of different nets drawn on one spot** (Magic's DRC
  sees one shape, netgen the merged net): NB's column at XMBON's top gate and PB's column 0.3 um
  apart in m3; XMPFN's PF via on the tail's gate bar inside the FB line; XMBOP's BOFF column 0.13
  um from XMFN's F column; the VDC line to the light source across the slow tail's m2 links; the
  tail well's VDD tie across XMDSW's DS bus. Fixes: VDC's column on the Miller capacitor's ring
  edge (PB's beside it) and NB on XMBON's bottom gate; FB's line over the PS line; BOFF taken
  0.85 um right of XMBOP's drain; VDC run under the tail's first link; DS taken low on XMDSW.
- **F stopped short.** The F line began at XMFN's column, right of XMGP's F column, so the latch's
  p side had an F of its own (netgen: F split in two). The line starts at XMGP's column.
- **The light loop's dead zone moved with the drawn pair.** XMA (10/0.5) and XMB (30/0.5) as single
  devices put TOUT 44.0 mV over RT on 20 uA of light at tt, the light source returning 10.18 uA;
  drawn as equal 5/0.5 units, interleaved B B B A A B B B, the same .op gives 48.5 mV and 9.18 uA
  (ss 10.92 to 10.07 uA, ff 7.51 to 6.23 uA; `signoff sim signoff/core.toml block_dcr --corner C
  --samples 0`, the schematic with `--schematic`). Equal 10/0.5 units, which cannot be placed in
  common centroid, give 47.9 mV and 9.31 uA at tt: the shift comes from the two sides being made
  of one unit, not from the unit's width. The equal units stay; the schematic's "about 37 mV
  (7 uA)" was already 44 mV and 9.8 uA at this .op.
- **A fault on the schematic only, again.** dcr_switch_polarity patched gl_dcr's schematic alone;
  once gl_dcr is drawn the rows simulate its extracted netlist, which the patch left as it was,
  so light_link_50 could not catch it. The patch now also moves the switch's gate from the PD
  line to the PDB line in `layout/gl_dcr.tcl`, and the fault redraws (`make draw`); the patched
  cell matches the patched schematic, and the light bench at tt counts 95 errors on 50 uA
  (`signoff sim signoff/gleam-link.toml light --corner tt --samples 0`, patch applied).
- **Two block benches refused.** block_replica had no VTUNE value, which lives in
  benches/common.spice beside a photodiode and a load that would float there; the deck sets the
  nominal itself. block_dcr included common.spice without the buffer, and signoff refused the
  200 fF load alone on OUT; the deck instantiates gl_buffer, as gl_rx does.

- **Shared guard rings.** gl_bias's unit arrays and gl_buffer's rows abut single-finger (or
  multi-finger) generator cells so that neighbours share a guard-ring strip; each cell drew its
  own contacts on it, and Magic refused the overlapping contacts of two subcells (384 errors,
  licon.2 and subcell overlap). Every cell after the first in a row is drawn without contacts on
  its left strip (`glc 0`), and a row over another without them on its bottom strip (`gbc 0`).
- **Comments read as properties.** The designer's netgen run (`make layout`) read words with
  "=" after a ";" comment as device properties ("L >= 0.3" in gl_buffer, "K = 4" in gl_bias) and
  reported property errors. The two comments are reworded.
- **Drain metal of a single finger.** `viasrc 30` on a one-finger cell keeps the middle third
  of its drain metal, not the bottom, and the core rows' VP vias sat off it (224 metal1 errors).
  VP (and the PMOS rows' VN) now run in the middle of their rows.
- **X on VN, NB on VN.** Twice a via stack's pad met a neighbour of another net: the VN stack on
  XMSDET's gate touched X's m2 (LVS: no net X, XMSCLR unmatched), and after the channel's line
  order changed RNB's NB column and XMCLN's VN column, 0.34 um apart, overlapped on m3. Both
  moved; each column now has its own x wherever its span overlaps another's.
- **The wake at ff.** With both blocks drawn the nominal wake at ff rose from 362.8 to 380.5 ns
  (VTUNE 0.6 V: 364.5 to 382.7; `signoff sim signoff/gleam-link.toml wake --corner ff --samples 0`
  against the same with the two blocks' schematics). Rerunning the deck with each block's wiring
  capacitors removed put the cause on NB: its line filter (29.6 kOhm into about 1.4 pF) sets the
  wake, and each fF on NB cost about 0.15 to 0.2 ns; gl_bias added 25 fF to NB and gl_buffer 40,
  of which the tail's 64 fingers alone (their poly and contact fringes) carry 27 and C_NB's four
  fingers 12. X (2.9 fF, charged by the 1.4 uA pull-up) cost 2.5 ns of bias start, and VN and VP
  (about 80 fF each) 2 ns. Fixes: NB leaves the m2 channel in gl_bias: RNB is five units, from
  NBC on a top pad to NB on a bottom pad beside C_NB, whose gates take NB's port; XMCLNB2 moved
  from the clamps to the NB resistor; C_NB and C_PB are two 8 um fingers, not four of 4. In
  gl_buffer NB's port moved to the top, near row 2, and NB runs on the far side of TAILS from OUT
  with the tail's gate contacts on that side only. The start-up's X was compacted; VN and VP
  are no longer neighbours in the channel, their columns sit beside the PMOS array, and the
  mirror drains' metal covers only the middle third. NB fell to 13.6 fF (gl_bias) and 37.8 fF
  (gl_buffer), X to 2.3 fF, VN and VP to 62 and 73 fF. The nominal wake at ff is now 376.8 ns
  (VTUNE 0.6 V: 379.0), still 14.5 ns over the schematics' (open: the row with 30 samples at ff
  and VTUNE 0.6 V read 383.8 ns in the CI run of 7158cf7).
- **NB's coupling was not the cause.** The first fix for the wake put TAILS between OUT and NB
  in gl_buffer (NB to OUT 9.1 to 5.9 fF) on the idea that OUT's swing disturbed NB; the wake at ff
  moved by 0.75 ns only. NB's total capacitance, not its coupling, sets it.
- **The buffer tail's probe.** The wake bench read the tail's V_DSAT from XMTAIL by name, which
  extraction renames once gl_buffer is drawn. It now reads a probe copy of one tail finger, as
  for M1 and the post-amplifier; the tail margin at tt is unchanged (216.51 mV).
- **Faults on the schematic only.** narrow_follower and no_startup patched only the schematics,
  which the drawn cells replace in every row. Each patch now changes the layout script as well
  (the follower's fingers 5/8 um wide; the start-up's four devices and their wiring gone) and
  `make draw` rebuilds before the fault runs. The first narrow follower drew its VPOST line on the
  VDD rail (the rows close up when the follower is narrow); the rail now clears that line, and
  the follower's gate bar covers the generator's off-grid pads. Both patched cells pass Magic's
  DRC and signoff's LVS; buffer_pole reads 1330 MHz at ff_cold with the fault, and without the
  start-up the wake has no value at tt and the power-up none at ss and ff_cold.

- **Two blocks' shared procedures collided at the merge.** gl_replica's script added a
  procedure named `array` to layout/lib.tcl, which shadowed Tcl's own `array` command; gl_bias's
  script, drawn on another branch, uses `array set`, and once both were merged `make draw` stopped
  at gl_bias ("wrong # args: should be array name x_left w l nx"). Both branches had also moved
  gl_postamp's `col` into lib.tcl. The procedure is `res_row` now, lib.tcl holds one `col`, and
  every block's GDS was compared with its branch's (KLayout XOR): no difference.
- **C_NB's gate link missed its bar.** With C_NB shortened from 5 to 3.5 um, NB's via stayed 2 um
  left of the first gate, past the shorter gate bar's end, and met1 spacing failed (16 errors in
  Magic's DRC). The via now sits 0.5 um inside the bar's left end, whatever the length.
- **The ff wake lost 24 ns to the drawn blocks.** With all six blocks drawn (the estimated
  wire loads between blocks still in place), the wake at ff read 387.4 ns and 390.1 ns at VTUNE
  0.6 V (`signoff sim signoff/gleam-link.toml wake --corner ff --samples 0`), against 362.8 and
  364.5 ns with four of them as schematics; the 30 samples at ff and VTUNE 0.6 V had read 383.8
  ns, so the row would have crossed 400. Cause: the extracted blocks put about 0.1 pF of wiring
  and fringe on NB (3 fF in gl_tia, 7 in gl_postamp, 23 in gl_replica, 16 in gl_dcr, 14 in
  gl_bias, 38 in gl_buffer; signoff extract), a seventh more load on NB's line filter, which
  sets the bias's start and the replica's settling. Fix: C_NB (XCNB) 3.8 um long instead of 5,
  so the line's whole load is near the schematic's again: wake 367.7 ns at ff and 370.7 ns at
  VTUNE 0.6 V, and the noise at the ff, 1.62 V, 85 C crossing 118.5 nA (119.4 at VTUNE 1.2 V;
  `signoff sim signoff/gleam-link.toml noise --corner ff --at vdd=1.62 --at temp=85`). At 3.5 um
  the wake read 362.6 ns and the noise 119.9 nA at VTUNE 1.2 V, too close to 120. C_PB's length
  moved the wake by less than 0.1 ns and stays.
- **The narrower and taller sinks in the drawn blocks.** Redrawn for the crossing's fix, each
  failure caught by `make layout`: in gl_postamp the S line, which ran between the sink's buses, and
  NB's via on the gate bar came within 0.1 um of the 1 um sink's buses (met2.2); S now runs 0.7 um
  over the drain bus and NB lands past the source bus's end. In gl_replica the RSK array, placed
  over the input device's ring, overlapped the taller lvt sink's (li, licon, diff), its RI bus
  landed on RT's bus (netgen: RI and RT one net), XMSINK's lower gate bar missed the NB line drawn
  at XMRDN's gate height, and VPR's line, placed over the sink's ring, came 0.14 um from XMPDV's
  (met2.2); each is now placed from the taller of its neighbours or tied by its own strap. A first
  try with the post-amplifier at 30 um put VPOST's bus on the I_Y mirror's VDD bus, which hangs from
  the same row top (netgen: VPOST and VDD shorted).

## Measurement

- **The noise band stopped short.** The noise bench swept `dec 100 10k 250meg`, whose last
  point is 245.5 MHz, and integrated to that point: every noise figure before this revision
  left out 245.5 to 250 MHz (found while drawing the noise curve). The sweep now runs to
  300 MHz and the measurement integrates to exactly 250 MHz, the density at 250 MHz
  interpolated on log f, and fails on a sweep that ends short of it. At ff the noise row went
  from 105.23 to 105.75 nA and the noise_crossing row from 119.35 to 119.99 nA
  (`signoff sim signoff/gleam-link.toml noise --corner ff --samples 0`): it still holds, by
  0.013 nA.

- **A link count with no noise margin.** The sim bench sliced a noiseless transient with the
  simulator's tolerance (about 1 uV) as its only margin, so at ss with 40 uA of ambient light it
  counted no error on an eye of 0.004 mV (DR26). A bit is now an error within 7 sigma of the
  slicing level, sigma being OUT's noise from .noise runs at the pattern's 0 and 1 levels (the
  mean's VLSF held), 10 kHz to exactly 10 GHz, the larger taken, with the 1 level's shot noise; a
  zero or missing noise run fails. At ss with 40 uA the count is 95 bits (eye 0.0018 mV, sigma
  0.069 mV: OUT sits at VSS); with no ambient light sigma is 1.14 mV at tt, 1.44 mV at ss and 0.89
  mV at ff, and every corner keeps 0 errors (`signoff sim signoff/gleam-link.toml sim --corner C
  --samples 0`, with `--at iamb=40u` at ss).

- **A dark 0 level below zero.** The link's post step refused the light bench at 100 uA pp on no
  ambient light: ngspice gave the 0 level's photocurrent as -6.8e-21 A at ss, and the level
  check asked for zero or more. A level a thousandth of the swing below zero now counts as zero
  (tests/test_link.py has both cases).
- **The core's bench lost a cell.** core_ac.sp includes the undrawn cells by name and had no
  gl_dcr, so the core's sign-off failed in the first CI run with gl_dcr (unknown subcircuit). It
  includes gl_dcr now.
- **The curves stopped at an open row.** `make curves` runs each bench through `signoff sim`, which
  exits 1 when any point of the bench's rows misses; the wake bench now carries the open rows on
  50 uA of light, so the curves failed though the dark run printed its figures. doc/curves.py takes
  exit 1 when the run's own line is there, and still fails on any other exit.

## Model

- **Bias lines held ideal.** The model's first fit held every block's bias lines with ideal
  sources. Its bandwidth came within 8 % of the transistors' at tt but 29.5 % above them at ff
  and 17.9 % at ff_cold, with 0.8 dB of peaking where the transistors have 0.16 dB (model bench,
  `signoff sim signoff/gleam-link.toml model --corner C --samples 0`). Cause: above the NB and
  PB filters' corners (4 and 12 MHz) the gate-drain capacitances of the TIA's load, the sinks and
  the buffer's tail move the lines, and each stage loses 0.2 to 0.7 dB between 1 and 600 MHz; on
  a response that stays flat to near its corner, that moves the -3 dB point far. Fix: NB and PB
  are nodes of the model, each block's admittance includes its bias ports, and gl_bias brings its
  own output admittance; the error is now 1.2 % (tt) to 9.6 % (ff).
- **The post-amplifier's degeneration.** A first equation, g_m / (1 + g_m R_s), put the
  post-amplifier's transconductance 17 % above its block run (2.35 against 2.01 mS at tt) and the
  model's Zt 1.3 dB high: the device's body sits on VDD, not on its source, so g_mb and g_ds
  degenerate it too. The post-amplifier now enters the model through its measured admittance.
- **The eye's normalisation.** The first eye divided each phase's inner opening by that phase's
  mean 1-to-0 distance and took the best ratio; at a phase where the distance nears zero the ratio
  ran away (45261 % at tt). The best phase is now the one with the widest inner opening, and the
  opening is divided by the mean distance at that phase.
- **A C_Y fault in the layout.** The first circuit fault meant for a model row halved C_Y by
  drawing its two fingers at half width. The drawn post-amplifier then joined Y to VPOST (LVS:
  net y unmatched), and the model bench found no post-amplifier device: a broken drawing, not a
  slip that a model row judges. The fault now narrows the buffer's follower in its schematic
  (narrow_follower), which the model's buffer_pole row catches.

## Signal level

- **M2 starves at the pattern's 1 level.** With VLSF following the replica's VLS, the level bench
  (`signoff sim signoff/gleam-link.toml level --corner C --samples 0`: .op dark, at 5 uA, and at
  10 uA with VLSF held at the 5 uA value) gives M2 72.3 uA dark and 16.3 uA at 10 uA at ss, an
  m2_ratio of 0.226 against the project's 0.5; 0.498 at tt, 0.483 at ss_hot, 0.691 at ff and
  0.521 at ff_cold. Cause: the replica sees no light, so the pattern's mean and its 1 level both
  raise TOUT (25 mV for each 5 uA at ss), and the post-amplifier's extra low-frequency current
  lands in M2. Fix: gl_dcr, which holds TOUT's mean at the replica's RT. Before it lands, each
  corner's level deck was run as a scratch copy with an ideal DC loop (a behavioural source that
  sets VLSF through 1 Ohm to VLS less 1000 times TOUT - RT, cut at the hold; the VLSF filter
  resistor disconnected, since gl_dcr replaces the filter): m2_ratio 0.739 (tt), 0.585 (ss),
  0.732 (ss_hot), 0.840 (ff) and 0.748 (ff_cold), from dark currents of 131.6, 73.6, 119.7,
  207.5 and 138.2 uA; at ss 0.600 and 0.577 at VTUNE 0.6 and 1.2 V, at tt 0.748 and 0.730.
  Every corner holds the row with the loop, so gl_replica's loop target and current sense were
  not changed; the row m2_level fails until gl_dcr drives VLSF.
- **The post-amplifier's own mend, three attempts.** gl_dcr rests off below about 7 uA (Light),
  so the pattern's mean stays in and the row is missed at ss. Scratch runs of the level deck's
  dark .op and of the ac deck at ss and ff, with the schematic gl_postamp in place of the extracted
  one (ss base: M2 72.4 uA, m2_ratio 0.227, M1's margin Y less V_DSAT 83.5 mV, the post-amplifier's
  V_SD less V_DSAT 80.4 mV, Zt 74.9 dBOhm). Attempt 1: the replica's M2 target from 1.6 to 2.4 NB
  units (six pull-down units) and the main sink from eight NB units to two: M2 174 uA, ratio 0.630,
  but M1's margin 16 mV and the post-amplifier out of saturation (-12 mV), since M2's V_SG at
  4 x 2/0.15 rises by about 130 mV and lifts VPOST 73 mV while Y falls. Attempt 2: the same with
  M2's units 4 um wide in the main path and the replica: ratio 0.623, M1 64 mV, post-amplifier
  42 mV. Attempt 3: the target as it is, the main sink from eight NB units to three (the replica's
  sink unchanged, so the main M2 takes the five units) and M2's units 6 um wide: ratio 0.525 with
  both margins held (95 and 106 mV), but Zt at 1 MHz fell to 69.1 dBOhm at ss and 65.2 dBOhm at
  ff (from 74.9 and 70.9), under the specification's 66. Cause: the ratio is 1 less the post-
  amplifier's low-frequency current step over M2's current, while the post-amplifier's gain at
  1 MHz is its Gm over gm2 (1 + k gm1 R_Y), and gm2 = 2 I_M2 / V_ov. More M2 current at the same
  gain needs a larger V_ov, and M1's margin (Y = VPOST - V_SG2) has no room for it. A mend needs
  the gyrator's A = k gm1 R_Y lowered with M2's current raised, a redesign of the drawn core
  (bandwidth, peaking, noise and the model move with it), or the mean taken out by a light loop
  with no threshold. None adopted; the row stays on the pending list.

## Open hazard

- **Two operating points.** A scratch `.op` of the whole receiver (the cells with zero-volt
  current sensors added in the post-amp) converged to the beta multiplier's zero-current state at
  tt, ss and ff, with and without a smaller gmin. The benches' own decks found the live state at
  every corner and in every mismatch sample of the CI run (Zt 70.3 dBOhm at the lowest of 150 ac
  runs), but a changed deck can land the other way. The wake, rewake and powerup benches start
  from states that PD or the supply force, so only the ac, noise and stb benches rest on it.

## Light

Figures in this section are from scratch decks on the sign-off's corner headers with the
extracted gl_tia and gl_postamp, wake deck with PD falling at 200 ns, or from `signoff sim
signoff/gleam-link.toml BENCH --corner C --samples 0` where a bench is named.

- **The main level shift has no room for light at ss.** With 55 uA pulled out of IIN (ambient
  50 uA and the pattern's mean), TOUT stays 66 mV above RT even with VLSF forced to 0.01 V (a
  .dc of VLSF at ss). A loop on VLSF alone cannot serve ss; gl_dcr has a light source of its own.
- **Two-sided loop on VLSF, attempt 1: separate slow and fast transconductors.** The dark wake
  ended in the fast mode's equilibrium and then drifted to the slow one's: the two pairs' offsets
  differ (TOUT 2 mV and 11 mV below RT at ff), OUT moved 6 mV after 600 ns, and the wake failed at
  ss and ff. With mismatch the two pairs would differ by about 5 mV more.
- **Attempt 2: one transconductor, its tail switched.** The slow equilibrium sat 0.9 (tt), +4.4
  (ss) and 5.3 mV (ff) off RT, but at ss its mirror's output, at VLSF's 0.13 V, is in triode at the
  fast tail's current and put the fast equilibrium 13 mV above RT. The wake failed at ss and
  ss_hot; the switched tail also kicks VLSF by the mirror node's charge (about 2 to 5 mV).
- **Attempt 3: the light source with a 1 uA standing sink, so that the loop works in the dark.**
  The source's gate starts at VDD and must fall by a threshold before any current flows; at the
  small error that the standing current leaves, the fast mode took 700 ns at ff. The dark wake
  failed.
- **Adopted: the light source rests off in the dark.** The pair's TOUT side is three times wider,
  so the loop acts only above about 37 mV (7 uA), four sigma of the offsets; the dark wake is the
  replica's as before (233, 223, 266, 363 and 231 ns at tt, ss, ss_hot, ff, ff_cold). The
  pattern's mean is not taken out, so M2 keeps 0.226 of its dark current at ss at the 1 level
  (level bench), which is open on the pending list.
- **Power-down current 36 uA.** TOUT and RT rest at VSS, so the pair was fully on between the
  VDC clamp and the mirror's clamp. The mirror's common source now opens in power-down (XMNS) and
  the current is 0.06 uA at ff.
- **A slower VLS filter lengthened the wake.** 38 kOhm and about 5 pF (a corner near 1 MHz, to
  keep the replica's noise out of the band) put the ff wake at 389 ns, and 4 kOhm with 5 pF at
  389 ns too; 9 kOhm and 2 pF of gate capacitance, the MIM's values, give 358 to 363 ns.
- **The latch stuck in the fast mode.** With the detector's references on PB, the fast tail ran
  in triode under the pair (0.15 V of room at tt) while the references did not, so the copy never
  won and the .op found F high; at ss it found F at 0.78 V. The fast tail and the reference moved
  to a weak-inversion line (PF), the reference shares the tail's switch, and in the slow mode the
  detector reads inside, which holds the latch cleared.
- **Light wake, attempt 1.** Four fast-tail units into 1.4 pF of Miller capacitance crossed at 57
  to 72 MHz with a negative margin (stb_dcr bench held in the fast mode, 50 uA): the lit wake rang.
- **Light wake, attempt 2.** One unit, 3 pF and a 38 kOhm zero resistor give 112 to 133 deg at 10
  to 12 MHz (stb_dcr), but VO climbs from VSS and VDC falls from VDD through the light source's
  threshold at 1 to 2 mV/ns: on 50 uA the wake has not settled by 1.5 us at any corner.
- **Light wake, attempt 3.** VO held at a diode copy of the second stage until the bias is up:
  BOFF falls at NB 0.4 to 0.65 V, before PB is up, so the copy still sat near VSS; no change, and
  a regular-Vt BOFF device fell no later. Dropped. The three light rows are on the pending list.
- **Light wake, analysis after the three attempts.** Scratch copies of the wake deck at tt with
  50 uA, run to 3 us with gl_dcr's nodes saved (not the bench itself). The lit wake has three
  parts: VO climbs from VSS to the second stage's threshold through the Miller capacitor while
  VDC is pinned at VDD (it gets there about 500 ns after PD's edge); VDC then slews from VDD to
  0.64 V (about 400 ns); and the end of the fast mode moves the equilibrium: OUT steps by 14 mV at
  the switch and then drifts toward the slow mode's value over microseconds. The wake is judged
  within 2 % (about 7 mV) of the .op's OUT, 346 mV here, while the fast mode settles OUT near
  319 mV: the two modes' equilibria differ by about 13 mV at TOUT (the pair and the mirror at
  3 uA and at a few nA, the mirror's output at the second stage's gate). Precharging VO to a
  diode copy of the second stage in power-down (its source opened there) and VDC to a diode copy
  of a light-source unit brought the fast acquisition to about 250 ns after the edge, but with
  VDC precharged to 0.77 V, which would turn the source on in the dark (the dark wake was not
  run); a symmetric pair in place of the 3:1 one still stepped OUT by 6 mV at the switch. A lit
  wake under 400 ns needs one equilibrium for both modes within a few mV, which the switched-tail
  transconductor does not give. Nothing adopted; the three rows stay on the pending list.
- **Noise margin, attempt 1.** 38 kOhm and about 5 pF on VLSF, a corner near 0.8 MHz, took the
  replica's share of the noise power at the ff, 1.62 V, 85 C crossing from 18.4 to 8.1 %, but the
  total rose from 118.6 to 119.1 nA (noise bench, `--corner ff --at vdd=1.62 --at temp=85`): the
  resistor's own noise on the level shift's gates took the replica's place. The ff wake was
  389 ns.
- **Noise margin, attempt 2.** The same filter at 19 kOhm, bypassed by a switch and 3 kOhm while
  gl_dcr acquires: the acquisition ends about 200 ns after the bias is up, while the replica's VLS
  still settles at ff, and the ff wake went to 470 ns.
- **Noise margin, attempt 3.** 38 kOhm with the bypass and a three times longer filter on the
  detector (0.65 pF), so that the acquisition ends near 620 ns: ff wake 392 ns, noise 119.1 nA at
  the crossing, as attempt 1. The 5 pF through the bypass also slows the replica's own settling.
  The 9 kOhm and 2 pF filter stays, and the 110 nA target is on the pending list.
- **Two mismatch samples lost bits on 50 uA.** With 30 samples at tt, samples 4 and 29 counted
  5 and 7 errors (eye 21 and 16 mV, OUT's swing doubled: the light loop moving within the
  pattern). The fast tail's source node TF floated in the slow mode, so the detector's reference
  could leak up to the copy's 6 nA, and INS no longer held the latch cleared. TF is now pulled to
  VSS in the slow mode (XMTFC), and all 30 samples hold with no error (light bench, `--samples 30
  --at iamb=50u`, tt).
- **The model's bandwidth error reached 15.4 % at ff.** gl_dcr loads IIN (its light source's
  drains) and TOUT (its input), and the model's TIA block run did not see it: 15.39 % against the
  specification's 15 (model bench at ff, the first CI run with gl_dcr). The model's TIA fixture
  now carries gl_dcr on its ports, and the light source takes 4/0.5 units in place of 8/1: 13.9 %.

## Macro

- **A leaf of wiring alone has no LVS in the sign-off.** gl_wires holds only metal (DR30), and
  `signoff run signoff/core.toml --only lvs` fails it with "the schematic holds no device"; its
  extraction, DRC and the simulations on its extracted netlist run. The item is on the pending
  list as a tool limit; layout/check.sh stands in (netgen's pin match, and every node that Magic
  extracts is a port of its own, which a drawn short or a loose piece fails), and gl_rx's own
  LVS checks every strap in place.
- **Generator cells of the same name.** gl_tia and gl_postamp, drawn in separate sessions, both
  hold a `sky130_fd_pr__nfet_01v8_4HRU9R`; reading both GDS into one session would give the
  second block the first one's cell wherever the contents differ. Blocks read read-only cannot
  be renamed, and `gds unique` renamed the first block's copy and wrote a GDS that KLayout could
  not read back. gl_rx.tcl reads each block's GDS as Magic layout and renames its generator
  cells after the block before the next one is read.
- **TOUT's landing on gl_postamp.** The first via stack onto gl_postamp's side port TOUT drew
  metal3 over the whole port, 0.295 um from the block's own TOUT via (met3.2). The landing's
  metal3 now reaches out of the block, into the gap, not in.
- **A VDD plate as wide metal2.** The first rails filled the space over a shorter block with one
  metal2 plate down to its VDD rail; over the buffer the plate made the rail wide metal, which
  needs 0.28 um to the block's own metal2 under it (met2.3b, 2 errors). 2 um drops about 10 um
  apart join the rails instead.
- **The core bench held the macro.** With gl_rx listed in the kind-analog configuration, the core
  bench, which instantiated gl_rx, simulated the flat macro, and its rows about gl_tia and
  gl_postamp were not measured ("bench core_ac holds only gl_rx"). It now instantiates gl_rx's
  blocks and gl_wires by name, one for one, and a test holds it in step with cells/gl_rx.spice.
- **The wiring lengthened the wake at ff.** With the first track order the extracted wiring put
  37 fF on NB (20 fF estimated) and 9 fF between PD and NB, 0.6 um apart; the wake at ff rose
  from 387.4 to 395.4 ns nominal and its worst of 30 samples from 394.2 to 402.0 ns, over the
  400 ns row (wake bench at ff, `--samples 30`, the same drawn blocks with the estimated wire
  loads against gl_wires). Extra capacitance on one net at a time (scratch copies of gl_rx.spice,
  ff, nominal) showed NB (+17 fF: +2.6 ns) and VLS (+42 fF: +0.9 ns) to matter, PB, PDB, PD,
  PG, TOUT and RT not. The bias lines now keep two empty tracks from PD, PDB and VLS, and NB
  rises in a 3 um gap left of gl_tia instead of at the macro's side (27.6 fF): 390.5 ns nominal,
  397.3 ns at worst of 30 samples. With C_NB shortened since, the wake at ff reads 370.7 ns
  nominal and 388.9 ns at worst of 30 samples (385.7 with the estimated wire loads).
