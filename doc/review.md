# Review status

Each case of the design review (Design review, the table) with the test or run that guards it and
its latest result. Unless a line says otherwise, results are from single-bench runs of this
revision, `signoff sim signoff/gleam-link.toml BENCH --corner C --samples 0` (or `--samples 30`
where mismatch is named), or from the bench logs of the CI run (`.ci/run` on a clean clone) where a
line says so. Lines that name the CI run of 01ba23b simulate every block as extracted from its
drawn layout (capacitance only) with the wiring between them extracted from gl_wires; lines that
name an earlier run (f61b54c) or a single-bench run before it simulated gl_tia and gl_postamp
extracted and the other blocks as schematics with estimated wire loads. The README's tables are
from the CI run of 01ba23b.

| case | guarded by | latest result |
|---|---|---|
| DR1 | ac bench `post_gain`, `shelf_db`; rows zt, noise | zt 70.1 to 77.6 dBOhm over the 150 ac runs; noise 76.5 (ss) to 104.6 nA (ff) to exactly 250 MHz, CI run of 01ba23b |
| DR2 | wake bench `m1_sat_mv`; project row m1_saturation | 78.8 (ff_cold) to 95.6 mV (ss_hot), CI run of f61b54c; 104.3 mV at slow transistors, low passives, 1.62 V, -40 C (crossing, once outside CI before gl_dcr: the ss wake deck with low passives) |
| DR3 | pd_current row at ff; fault no_series_switch | 0.056 uA at ff, CI run of f61b54c; the fault no_series_switch caught there (faults 7 of 7) |
| DR4 | wake bench `bias_start_ns`; faults no_startup and no_startup_powerup | bias starts in 74 (ff) to 90 ns (ss) at tt, ss and ff (CI run of f61b54c, wake logs); no_startup (now aimed at the wake at the VTUNE ends) and no_startup_powerup caught in that run |
| DR5 | wake bench `vtune_na`; ac at VTUNE low, nominal and high | VTUNE pin current 0 nA (the models carry no gate leakage); at tt, VTUNE 0.6, 0.9 and 1.2 V give 73.8, 72.8 and 71.7 dBOhm and 617, 676 and 731 MHz (`make curves`: `signoff sim signoff/gleam-link.toml ac --corner tt --samples 0 --at vtune_nom=V`) |
| DR6 | pytest dead start, cut file, never-settling ramp | pass (153 tests in the CI run of f61b54c) |
| DR7 | wake rows; noise bench `ils_share_pct`, `replica_share_pct` | no wake pulse; the loop node is the replica loop's one slow pole, and the main TIA's source gates take it through gl_dcr's 9 kOhm and about 2 pF of MOS gate capacitance outside the loop; ils share (sink and source) 10.3 (ff) to 27.4 % (ss), CI run of f61b54c's noise logs |
| DR8 | noise bench `buffer_share_pct`; noise row | buffer 0.7 (ss) to 1.3 % (ff), CI run of f61b54c's noise logs; the bias lines' noise was cut by building the beta-multiplier core as eight cores (Design failures, DC window) |
| DR9 | peaking row, 30 samples at every corner; the model bench's `gyrator_zero_mhz` and `tia_f0_mhz` | 0.18 dB at the highest of the 150 samples (ss), CI run of f61b54c. The model's zero sits at 0.52 to 0.62 of the TIA's f0 (last model run before gl_dcr, not rerun), below the plan's 1.0 to 1.2; the peaking row, which binds, holds |
| DR10 | sequencer bench (seq_failures); reset test (seq_reset); fault counter_wrap | 0 failed checks of 99,101 and 0 unknown READY samples; the cases of DR10 (a 0.3-period PD pulse, PD with CLK stopped low and high, COUNT 0 and 255, READY low within 1 ns of PD at 20 phases) are in `rtl/tb_gl_seq.sv`; counter_wrap caught with 3,997 failed checks, CI run |
| DR11 | rows zt, bw, peaking, wake with 30 samples at every corner; wake bench `ipost_ua` | met at every corner with 30 samples: zt 70.1 dBOhm, bw 496 MHz at the lowest, CI run of 01ba23b |
| DR12 | wake bench `tail_sat_mv`; project row tail_saturation; headroom row | 113 (ff) to 317 mV (ss); VPOST 1.217 V at the lowest of 30 samples at ss, CI run of f61b54c |
| DR13 | the locked rows themselves | zt, bw, peaking, wake run their 30 samples at all five corners |
| DR14 | sim bench `bit_errors`, `eye_mv`; pytest planted errors, flat and inverted OUT | 0 bit errors at every corner and in all 30 samples at tt, now with the 7-sigma count (DR26), CI run of f61b54c |
| DR15 | stb bench `tia_pm_deg`, `replica_pm_deg`; pytest two-pole loops | TIA 74.0 (ss_hot) to 87.4 deg (ff); replica 76.9 (ss) to 96.4 deg (ff), CI run of 01ba23b |
| DR16 | powerup bench `settle_ns`; fault no_startup_powerup | OUT settles 0 (ss) to 9.4 ns (ff) after the ramp ends, CI run of 01ba23b |
| DR17 | project rows m1_saturation, post_saturation; rows zt, bw, peaking at ss and ff | the replica holds its M2 at 1.6 NB units; main and replica unit currents agree to the microampere at the five corners (scratch operating points) |
| DR18 | wake row with 30 samples at every corner; rewake row | wake 388.9 ns at the longest of 150 (ff; 368.5 ns in the CI run of f61b54c, before the blocks were drawn, and 387.4 ns nominal before C_NB was shortened, Design failures, Drawn blocks), 238 to 283 ns at the other corners; rewake 230 to 370 ns, CI run of 01ba23b |
| DR19 | noise row; noise bench `replica_share_pct` | noise met at every corner; the replica's share of the noise power is 12.6 (ff) to 20.5 % (ff_cold), 15.8 % at tt, and 18.5 % at the ff, 1.62 V, 85 C crossing, CI run of f61b54c's noise logs; still over the plan's 20 nA budget (the model's separate run of the replica gave 32 to 45 nA before gl_dcr) |
| DR20 | startup row; wake row | no pulse anywhere; VLS is released by a level detector on NB, at a PD edge and at power-up alike |
| DR21 | project row post_saturation | 79.4 (ss) to 455.8 mV (ff_cold), CI run of f61b54c; 38.9 mV at slow transistors, low passives, 1.62 V, -40 C (crossing before gl_dcr, pending) |
| R1 | project row rewake, PD high 5, 40 and 150 ns | see DR18 |
| R2 | replica loop stability figure | replica_pm_deg, project row replica_pm (DR15) |
| R3 | Icarus case starting with PD low | the bench's first start: PD low and COUNT set from time 0, CLK and POR unknown, then POR alone; READY never unknown after POR and rises on the 37th edge after POR falls (COUNT 34), CI run (seq bench) |
| R4 | the crossings, once outside CI; project row noise_crossing | noise at fast transistors, low passives, 1.62 V, 85 C: 118.1 nA with every block drawn (CI run of 01ba23b; 118.4 nA in that of f61b54c), 119.99 nA to exactly 250 MHz (119.35 nA to 245.5 MHz before; Design failures, Measurement), a row (CI run). Rerun with gl_dcr (Design failures, Crossings): slow transistors, low passives, 1.62 V, -40 C: the post-amplifier's margin is 49.7 mV (38.9 before gl_dcr; pending key crossings). Slow transistors, high passives, 1.98 V, -40 C: every figure holds at the nominal VTUNE (`--corner ss --at vdd=1.98`). The first crossing runs were at 1.8 V (Design failures, Crossings) |
| DR22 | light bench: light_link (0 and 20 uA), light_link_50, light_pp, light_mismatch; level bench m2_level; rows zt_mean, bw_mean, peaking_mean, noise_mean | no bit error on 0, 20 and 50 uA of ambient light and at 100 uA pp at any corner, nor on 50 uA in 30 samples at tt (eye margins 20.1 to 61.2 mV on the 10 uA pattern); the rows at 5 uA hold (Zt 71.5 dBOhm, bandwidth 500 MHz, noise 104.0 nA at the worst); M2 keeps 0.226 (ss) to 0.691 (ff) of its dark current at the 1 level, under 0.5 at ss, ss_hot and tt (pending), CI run of f61b54c; three attempts on the post-amplifier (Design failures, Signal level) cost M1 its margin or Zt its 66 dBOhm |
| DR23 | project rows noise_crossing, noise_crossing_trim | 118.1 nA at the crossing, 117.2 and 119.0 nA at VTUNE 0.6 and 1.2 V, CI run of 01ba23b; the 110 nA target is not met (pending, noise_margin) |
| DR24 | trim rows: m1_, post_, tail_saturation_trim at 0.6, 0.67, 1.13 and 1.2 V; wake_trim; wake_trim_mismatch | every margin holds at 0.67 and 1.13 V; M1 42.6 mV (ss) and 46.8 mV (ff_cold) at 0.6 V, the post-amplifier 47.4 mV (ss) at 1.2 V (pending, three attempts in Design failures, VTUNE trim range); the datasheet states 0.67 to 1.13 V; wake 365 ns at the longest (ff, 0.6 V) and 383.8 ns at the longest of 30 samples there; COUNT 37 at 100 MHz, CI run of f61b54c |
| DR25 | pytest tests/test_devices.py; power row | every cell on the four devices, every res_high_po at a drawable width (the MIM is gone with gl_dcr's MOS filter capacitor); power 6.16 mW at tt, CI run of f61b54c |
| DR26 | locked rows link, link_mismatch with the 7-sigma count; pytest at the 7-sigma line in both orders | no error at any corner or in 30 samples at tt; eye margins 20.1 (ff) to 47.5 mV (ss) dark; the case of the finding (ss, 40 uA, before gl_dcr) counted 95 errors where the old count found none (sim bench, once, before gl_dcr) |
| DR27 | psrr bench, reported rows supply_gain_1m, supply_gain_100m, supply_current | OUT/VDD 0.33 to 0.39 at 1 MHz and 0.94 to 1.60 at 100 MHz; 304 to 432 nA per mV at the input at 100 MHz, CI run of 01ba23b; the filtered post-amplifier rail, tried once in a scratch copy, needs about 100 pF and was not taken |
| DR28 | rows wake_light, rewake_light, startup_light; dark wake rows with 30 samples | the dark wake holds (388.9 ns at the longest of 150, CI run of 01ba23b); with 50 uA present the wake, rewake and power-up do not settle within their runs (pending, three attempts in Design failures, Light) |
| DR29 | level bench m2_level; light rows; link_mismatch | gl_dcr is one-sided with a threshold designed for 7 uA, about 10 to 14 uA as drawn (block row dcr_source; the two-sided loop broke the dark wake, three attempts); the light rows hold, and m2_level, which the finding predicts, fails at ss, ss_hot and tt (pending) |
| DR30 | stb bench; stb_dcr bench (dcr_pm on 20 and 50 uA, dcr_pm_fast on 50 uA) | every row runs on the extracted leaves and the extracted wiring of gl_wires, with the stb bench's breaks at the blocks' ports: TIA 74.0 to 87.4 deg, replica 76.9 to 96.4 deg; light loop 86.4 to 89.6 deg in the slow mode (crossing 11 to 65 kHz) and 109 to 126 deg in the fast mode (7.8 to 18.1 MHz); it rests off in the dark, so no margin at 0 uA (pending, dcr_pm_dark); the macro passes DRC, LVS (483 devices) and its LEF check, and its layout fault macro_open_nb fails LVS; gl_wires' own LVS is not run by the sign-off (pending, 'tool:'), CI run of 01ba23b |
| DR31 | sim bench noise_sigma_mv, sigma0_mv, sigma1_mv, shot_mv; pytest | sigma 0.89 (ff) to 1.44 mV (ss) dark, integrated to 10 GHz at both levels with the 1 level's shot noise (sim bench at tt, ss, ff, before gl_dcr) |
| DR32 | noise bench at every corner, the crossing and both VTUNE ends | 76.5 to 104.6 nA at the corners, 118.1 nA at the crossing, CI run of 01ba23b; 110 nA not met (pending) |

The model (no case of the review; the specification's model rows): model_bw holds at every corner,
0.5 (ss) to 14.2 % (ff), where the model counts gl_dcr's load on the TIA's ports (15.4 % before
it did, Design failures, Light) and reads the wiring's capacitance from the extracted gl_wires;
the model eye opens 96.9 to 97.4 %; the project row buffer_pole, 2867 (ss_hot) to 4365 MHz
against the plan's 1.5 GHz, catches the narrow_follower fault, CI run of 01ba23b.

Not covered by any case: the gyrator's own M1-M2 loop has no loop-gain figure (its break point,
M2's gate, lies inside the drawn gl_postamp); peaking and the transients are its only evidence.
The drawn core is extracted with capacitance only, so the post-amplifier's gate resistance (its
22.5 um fingers are contacted at one end, about 0.5 kOhm against 120 fF by hand, a pole near
2.5 GHz) is not simulated.
