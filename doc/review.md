# Review status

Each case of the design review (Design review, the table) with the test or run that guards it and
its latest result. Unless a line says otherwise, results are from single-bench runs of this
revision, `signoff sim signoff/gleam-link.toml BENCH --corner C --samples 0` (or `--samples 30`
where mismatch is named), or from the bench logs of the CI run (`.ci/run` on a clean clone) where a
line says so. Both simulate gl_tia and gl_postamp as extracted from their drawn layout
(capacitance only) and the other cells as schematics with estimated wire loads between blocks.
The CI run's row figures are in the README.

| case | guarded by | latest result |
|---|---|---|
| DR1 | ac bench `post_gain`, `shelf_db`; rows zt, noise | zt 70.3 to 77.1 dBOhm over the 150 ac runs; noise 76.6 (ss) to 105.8 nA (ff) to exactly 250 MHz, CI run |
| DR2 | wake bench `m1_sat_mv`; project row m1_saturation | 78.7 (ff_cold) to 95.7 mV (ss_hot), CI run; 104.3 mV at slow transistors, low passives, 1.62 V, -40 C (crossing, once outside CI: the ss wake deck with low passives) |
| DR3 | pd_current row at ff; fault no_series_switch | 0.055 uA at ff, CI run; the fault now shorts the switch in the drawn layout and the schematic alike and is caught at 2543.6 uA at ff (the CI run's fault run) |
| DR4 | wake bench `bias_start_ns`; faults no_startup and no_startup_powerup | bias starts in 63 (ff_cold) to 97 ns (ss_hot), CI run's wake logs; both faults caught in the CI run |
| DR5 | wake bench `vtune_na`; ac at VTUNE low, nominal and high | VTUNE pin current 0 nA (the models carry no gate leakage); at tt, VTUNE 0.6, 0.9 and 1.2 V give 73.8, 72.8 and 71.7 dBOhm and 617, 676 and 731 MHz (`make curves`: `signoff sim signoff/gleam-link.toml ac --corner tt --samples 0 --at vtune_nom=V`) |
| DR6 | pytest dead start, cut file, never-settling ramp | pass (95 tests in the CI run) |
| DR7 | wake rows; noise bench `ils_share_pct`, `replica_share_pct` | no wake pulse; the loop node (4.7 to 6.4 pF, gate capacitance in the .op at ss, tt and ff) is the loop's one slow pole, and the main TIA's source gates take it through 9 kOhm and 2 pF outside the loop; ils share (sink and source) 10.2 (ff) to 27.6 % (ss), CI run's noise logs |
| DR8 | noise bench `buffer_share_pct`; noise row | buffer 0.7 (ss) to 1.3 % (ff), CI run's noise logs; the bias lines' noise was cut by building the beta-multiplier core as eight cores (Design failures, DC window) |
| DR9 | peaking row, 30 samples at every corner; the model bench's `gyrator_zero_mhz` and `tia_f0_mhz` | 0.21 dB at the highest of the 150 samples (ff_cold), CI run. The model puts the zero at 303 (ss) to 475 MHz (ff) and the TIA's f0 at 575 (ss_hot) to 796 MHz (ff_cold): the zero sits at 0.52 to 0.62 f0 at every corner, below the plan's 1.0 to 1.2, and tracks it within that band; the peaking row, which binds, holds (CI run's model logs) |
| DR10 | sequencer bench (seq_failures); reset test (seq_reset); fault counter_wrap | 0 failed checks of 99,101 and 0 unknown READY samples; the cases of DR10 (a 0.3-period PD pulse, PD with CLK stopped low and high, COUNT 0 and 255, READY low within 1 ns of PD at 20 phases) are in `rtl/tb_gl_seq.sv`; counter_wrap caught with 3,997 failed checks, CI run |
| DR11 | rows zt, bw, peaking, wake with 30 samples at every corner; wake bench `ipost_ua` | met at every corner with 30 samples: zt 70.3 dBOhm, bw 525 MHz at the lowest; post-amp current 464 (ss) to 778 uA (ff), CI run |
| DR12 | wake bench `tail_sat_mv`; project row tail_saturation; headroom row | 113 (ff) to 317 mV (ss); VPOST 1.217 V at the lowest of 30 samples at ss, CI run |
| DR13 | the locked rows themselves | zt, bw, peaking, wake run their 30 samples at all five corners |
| DR14 | sim bench `bit_errors`, `eye_mv`; pytest planted errors, flat and inverted OUT | 0 bit errors at every corner and in all 30 samples at tt, CI run |
| DR15 | stb bench `tia_pm_deg`, `replica_pm_deg`; pytest two-pole loops | TIA 74.7 (ss_hot) to 88.0 deg (ff); replica 78.6 (ss) to 94.7 deg (ff), CI run |
| DR16 | powerup bench `settle_ns`; fault no_startup_powerup | OUT settles 0 (ff_cold) to 13.5 ns (ss_hot) after the ramp ends, CI run |
| DR17 | project rows m1_saturation, post_saturation; rows zt, bw, peaking at ss and ff | the replica holds its M2 at 1.6 NB units; main and replica unit currents agree to the microampere at the five corners (scratch operating points) |
| DR18 | wake row with 30 samples at every corner; rewake row | wake 354.6 ns at the longest of 150 (ff), 218 to 265 ns at the other corners; rewake 209 to 349 ns, CI run. The VLS and PG filters added 40 to 70 ns (Design failures, Crossings) |
| DR19 | noise row; noise bench `replica_share_pct` | noise met at every corner; the replica's share of the noise power is 13.1 (ff) to 24.1 % (ff_cold), 19.5 % at tt, about 42 nA rms of 94.4, CI run's noise logs; the model bench, which runs the replica alone, gives 32 (ss) to 45 nA (ff_cold): over the plan's 20 nA budget at every corner. (The last status wrote 44 nA for a 42 % share of 106 nA; a share of power is about 69 nA rms.) |
| DR20 | startup row; wake row | no pulse anywhere; VLS is released by a level detector on NB, at a PD edge and at power-up alike |
| DR21 | project row post_saturation | 79.6 (ss) to 455.5 mV (ff_cold), CI run; 38.9 mV at slow transistors, low passives, 1.62 V, -40 C (crossing, pending) |
| R1 | project row rewake, PD high 5, 40 and 150 ns | see DR18 |
| R2 | replica loop stability figure | replica_pm_deg, project row replica_pm (DR15) |
| R3 | Icarus case starting with PD low | the bench's first start: PD low and COUNT set from time 0, CLK and POR unknown, then POR alone; READY never unknown after POR and rises on the 37th edge after POR falls (COUNT 34), CI run (seq bench) |
| R4 | the crossings, once outside CI; project row noise_crossing | noise at fast transistors, low passives, 1.62 V, 85 C: 119.99 nA to exactly 250 MHz (119.35 nA to 245.5 MHz before; Design failures, Measurement), a row (CI run). Slow transistors, low passives, 1.62 V, -40 C: the post-amplifier's margin is 38.9 mV (pending key crossings). Slow transistors, high passives, 1.98 V, -40 C: every figure holds (`--corner ss --at vdd=1.98`). The first crossing runs were at 1.8 V (Design failures, Crossings) |

The model (no case of the review; the specification's model rows): model_bw holds at every corner,
1.2 (tt) to 9.6 % (ff); the model eye opens 97.2 to 97.8 %; the project row buffer_pole, 3037
(ss_hot) to 4552 MHz against the plan's 1.5 GHz, catches the narrow_follower fault at 881 MHz (ss,
4 of 5 corners below), CI run.

Not covered by any case: the gyrator's own M1-M2 loop has no loop-gain figure (its break point,
M2's gate, lies inside the drawn gl_postamp); peaking and the transients are its only evidence.
The drawn core is extracted with capacitance only, so the post-amplifier's gate resistance (its
22.5 um fingers are contacted at one end, about 0.5 kOhm against 120 fF by hand, a pole near
2.5 GHz) is not simulated.
