# Review status

Each case of the design review (Design review, the table) with the test or run that guards it and
its latest result. Unless a line says otherwise, results are from single-bench runs of this
revision, `signoff sim signoff/gleam-link.toml BENCH --corner C --samples 0` (or `--samples 30`
where mismatch is named), or from the bench logs of the CI run (`.ci/run` on a clean clone) where a
line says so. Lines that name the CI run of 655c21b or of 01ba23b simulate every block as
extracted from its drawn layout (capacitance only) with the wiring between them extracted from
gl_wires; lines that name an earlier run (f61b54c) or a single-bench run before it simulated
gl_tia and gl_postamp extracted and the other blocks as schematics with estimated wire loads. The
README's tables are from the CI run of 655c21b.

| case | guarded by | latest result |
|---|---|---|
| DR1 | ac bench `post_gain`, `shelf_db`; rows zt, noise | zt 69.7 to 77.2 dBOhm over the 150 ac runs; noise 72.3 (ss) to 97.8 nA (ff) to exactly 250 MHz, CI run of 655c21b |
| DR2 | wake bench `m1_sat_mv`; project row m1_saturation | 79.1 (ff_cold) to 95.6 mV (ss_hot), CI run of 655c21b; 110.7 mV at slow transistors, low passives, 1.62 V, -40 C (crossing, once outside CI with a5049ca: a scratch configuration with that corner) |
| DR3 | pd_current row at ff; fault no_series_switch | 0.056 uA at ff, CI run of 655c21b; the fault no_series_switch caught there |
| DR4 | wake bench `bias_start_ns`; faults no_startup and no_startup_powerup | bias starts in 64 (ff_cold) to 103 ns (ss_hot) (the wake logs of the CI run of 655c21b); no_startup (aimed at the wake at the VTUNE ends) and no_startup_powerup caught there |
| DR5 | wake bench `vtune_na`; ac at VTUNE low, nominal and high | VTUNE pin current 0 nA (the models carry no gate leakage); at tt, VTUNE 0.6, 0.9 and 1.2 V give 73.4, 72.4 and 71.3 dBOhm and 629, 682 and 733 MHz (`make curves`: `signoff sim signoff/gleam-link.toml ac --corner tt --samples 0 --at vtune_nom=V`) |
| DR6 | pytest dead start, cut file, never-settling ramp | pass (158 tests in the CI run of 655c21b) |
| DR7 | wake rows; noise bench `ils_share_pct`, `replica_share_pct` | no wake pulse; the loop node is the replica loop's one slow pole, and the main TIA's source gates take it through gl_dcr's 9 kOhm and about 2 pF of MOS gate capacitance outside the loop; ils share (sink and source) 11.7 (ff) to 31.6 % (ss), the noise logs of the CI run of 655c21b |
| DR8 | noise bench `buffer_share_pct`; noise row | buffer 0.8 (ss) to 1.6 % (ff), the noise logs of the CI run of 655c21b; the bias lines' noise was cut by building the beta-multiplier core as eight cores (Design failures, DC window) |
| DR9 | peaking row, 30 samples at every corner; the model bench's `gyrator_zero_mhz` and `tia_f0_mhz` | 0.41 dB at the highest of the 150 samples (ss_hot), CI run of 655c21b. The model's zero sits at 0.57 to 0.69 of the TIA's f0 (model bench, same runs), below the plan's 1.0 to 1.2; the peaking row, which binds, holds |
| DR10 | sequencer bench (seq_failures); reset test (seq_reset); fault counter_wrap | 0 failed checks of 99,101 and 0 unknown READY samples; the cases of DR10 (a 0.3-period PD pulse, PD with CLK stopped low and high, COUNT 0 and 255, READY low within 1 ns of PD at 20 phases) are in `rtl/tb_gl_seq.sv`; counter_wrap caught with 3,997 failed checks, CI run |
| DR11 | rows zt, bw, peaking, wake with 30 samples at every corner; wake bench `ipost_ua` | met at every corner with 30 samples: zt 69.7 dBOhm, bw 543 MHz at the lowest, CI run of 655c21b |
| DR12 | wake bench `tail_sat_mv`; project row tail_saturation; headroom row | 110 (ff) to 318 mV (ss); VPOST 1.209 V at the lowest of 30 samples at ss, CI run of 655c21b |
| DR13 | the locked rows themselves | zt, bw, peaking, wake run their 30 samples at all five corners |
| DR14 | sim bench `bit_errors`, `eye_mv`; pytest planted errors, flat and inverted OUT | 0 bit errors at every corner and in all 30 samples at tt, now with the 7-sigma count (DR26), CI run of 655c21b |
| DR15 | stb bench `tia_pm_deg`, `replica_pm_deg`; pytest two-pole loops | TIA 72.8 (ss_hot) to 86.1 deg (ff); replica 78.0 (ss) to 97.4 deg (ff), CI run of 655c21b |
| DR16 | powerup bench `settle_ns`; fault no_startup_powerup | OUT settles 0 (ss) to 8.4 ns (ff) after the ramp ends, CI run of 655c21b |
| DR17 | project rows m1_saturation, post_saturation; rows zt, bw, peaking at ss and ff | the replica holds its M2 at 1.6 NB units; main and replica unit currents agree to the microampere at the five corners (scratch operating points) |
| DR18 | wake row with 30 samples at every corner; rewake row | wake 280.5 ns at the longest of 150 (ff), 186 to 272 ns at the other corners; rewake 137 to 266 ns, CI run of 655c21b; 309.3 ns at fast transistors, high passives, 1.98 V, -40 C (DR34) |
| DR19 | noise row; noise bench `replica_share_pct` | noise met at every corner; the replica's share of the noise power is 11.4 (ff) to 18.7 % (ff_cold), 14.1 % at tt, and 17.3 % at the ff, 1.62 V, 85 C crossing, the noise logs of the CI run of 655c21b; still over the plan's 20 nA budget (the model's separate run of the replica gave 32 to 45 nA before gl_dcr) |
| DR20 | startup row; wake row | no pulse anywhere; VLS is released by a level detector on NB, at a PD edge and at power-up alike |
| DR21 | project row post_saturation | 128.5 (ss) to 515.4 mV (ff), CI run of 655c21b; 115.3 mV at slow transistors, low passives, 1.62 V, -40 C (crossing, once outside CI with a5049ca) |
| R1 | project row rewake, PD high 5, 40 and 150 ns | see DR18 |
| R2 | replica loop stability figure | replica_pm_deg, project row replica_pm (DR15) |
| R3 | Icarus case starting with PD low | the bench's first start: PD low and COUNT set from time 0, CLK and POR unknown, then POR alone; READY never unknown after POR and rises on the 37th edge after POR falls (COUNT 34), CI run (seq bench) |
| R4 | the crossings; project rows noise_crossing; the crossing configuration | noise at fast transistors, low passives, 1.62 V, 85 C: 111.2 nA, a row; slow transistors, low passives, 1.62 V, 85 C, and fast transistors, high passives, 1.98 V, -40 C, their own configuration (signoff/crossing.toml): Zt 68.2 to 70.1 dBOhm, noise 108.8 to 113.2 nA, wake 250.4 to 309.3 ns at VTUNE 0.67 to 1.13 V, SIGNOFF PASS, CI run of 655c21b (Zt 64.8 dBOhm and noise 141.3 nA before the post-amplifier's sink was cut). Rerun once outside CI with a5049ca (Design failures, Crossings): slow transistors, low passives, 1.62 V, -40 C, and slow transistors, high passives, 1.98 V, -40 C: every figure holds at the nominal VTUNE. The first crossing runs were at 1.8 V (Design failures, Crossings) |
| DR22 | light bench: light_link (0 and 20 uA), light_link_50, light_pp, light_mismatch; level bench m2_level; rows zt_mean, bw_mean, peaking_mean, noise_mean | no bit error on 0, 20 and 50 uA of ambient light and at 100 uA pp at any corner, nor on 50 uA in 30 samples at tt (eye margins 20.0 to 69.3 mV on the 10 uA pattern); the rows at 5 uA hold (Zt 71.0 dBOhm, bandwidth 529 MHz, noise 96.9 nA at the worst); M2 keeps 0.221 (ss) to 0.706 (ff) of its dark current at the 1 level, under 0.5 at ss alone (pending), CI run of 655c21b; three attempts on the post-amplifier (Design failures, Signal level) cost M1 its margin or Zt its 66 dBOhm |
| DR23 | project rows noise_crossing, noise_crossing_trim; the crossing configuration's noise row | 111.2 nA at the crossing, 110.6 and 111.7 nA at VTUNE 0.6 and 1.2 V; 108.8 to 113.2 nA at slow transistors, low passives, 1.62 V, 85 C, CI run of 655c21b; the 110 nA target is not met (pending, noise_margin) |
| DR24 | trim rows: m1_, post_, tail_saturation_trim at 0.6, 0.67, 1.13 and 1.2 V; wake_trim; wake_trim_mismatch | every margin holds at 0.67 and 1.13 V, and at 1.2 V; M1 43.8 mV (ss) and 47.1 mV (ff_cold) at 0.6 V (pending, three attempts in Design failures, VTUNE trim range); the datasheet states 0.67 to 1.13 V; wake 275.8 ns at the longest (ss_hot, 0.6 V) and 304.3 ns at the longest of 30 samples at ff and 0.6 V; COUNT 29 at 100 MHz from the 309.3 ns of DR34, CI run of 655c21b |
| DR25 | pytest tests/test_devices.py; power row | every cell on the four devices, every res_high_po at a drawable width (the MIM is gone with gl_dcr's MOS filter capacitor); power 5.84 mW at tt, CI run of 655c21b |
| DR26 | locked rows link, link_mismatch with the 7-sigma count; pytest at the 7-sigma line in both orders | no error at any corner or in 30 samples at tt; eye margins 20.0 (ff) to 49.5 mV (ss) dark, CI run of 655c21b; the case of the finding (ss, 40 uA, before gl_dcr) counted 95 errors where the old count found none (sim bench, once, before gl_dcr) |
| DR27 | psrr bench, reported rows supply_gain_1m, supply_gain_100m, supply_current | OUT/VDD 0.33 to 0.44 at 1 MHz and 0.92 to 1.65 at 100 MHz; 302 to 449 nA per mV at the input at 100 MHz, CI run of 655c21b; the filtered post-amplifier rail, tried once in a scratch copy, needs about 100 pF and was not taken |
| DR28 | rows wake_light, rewake_light, startup_light; dark wake rows with 30 samples | the dark wake holds (280.5 ns at the longest of 150, CI run of 655c21b); with 50 uA present the wake, rewake and power-up do not settle within their runs (pending, three attempts in Design failures, Light) |
| DR29 | level bench m2_level; light rows; link_mismatch | gl_dcr is one-sided with a threshold designed for 7 uA, about 10 to 14 uA as drawn (block row dcr_source; the two-sided loop broke the dark wake, three attempts); the light rows hold, and m2_level, which the finding predicts, fails at ss (pending), CI run of 655c21b |
| DR30 | stb bench; stb_dcr bench (dcr_pm on 20 and 50 uA, dcr_pm_fast on 50 uA) | every row runs on the extracted leaves and the extracted wiring of gl_wires, with the stb bench's breaks at the blocks' ports: TIA 72.8 to 86.1 deg, replica 78.0 to 97.4 deg; light loop 85.9 to 89.6 deg in the slow mode (crossing 11 to 59 kHz) and 108 to 132 deg in the fast mode (6.7 to 12.2 MHz); it rests off in the dark, so no margin at 0 uA (pending, dcr_pm_dark); the macro passes DRC, LVS (483 devices) and its LEF check, and its layout fault macro_open_nb fails LVS; gl_wires' own LVS is not run by the sign-off (pending, 'tool:'), CI run of 655c21b |
| DR31 | sim bench noise_sigma_mv, sigma0_mv, sigma1_mv, shot_mv; pytest | sigma 0.89 (ff) to 1.44 mV (ss) dark, integrated to 10 GHz at both levels with the 1 level's shot noise (sim bench at tt, ss, ff, before gl_dcr) |
| DR32 | noise bench at every corner, the crossings and both VTUNE ends | 72.3 to 97.8 nA at the corners, 111.2 nA at the ff crossing, 108.8 to 113.2 nA at the slow one, CI run of 655c21b; 110 nA not met (pending) |
| DR33 | crossing configuration (`signoff/crossing.toml`): Zt, bandwidth, peaking and noise at slow transistors, low passives, 1.62 V, 85 C, VTUNE 0.67, 0.9 and 1.13 V | Zt 68.2 to 70.1 dBOhm, bandwidth 757 to 811 MHz, peaking 0.11 to 0.18 dB, noise 108.8 to 113.2 nA, SIGNOFF PASS, CI run of 655c21b |
| DR34 | crossing configuration's row crossing_wake: the wake at fast transistors, high passives, 1.98 V, -40 C, VTUNE 0.67, 0.9 and 1.13 V | 309.3, 277.2 and 250.4 ns, SIGNOFF PASS, CI run of 655c21b |

The model (no case of the review; the specification's model rows): model_bw holds at every corner,
0.6 (tt) to 9.2 % (ff), where the model counts gl_dcr's load on the TIA's ports (15.4 % before
it did, Design failures, Light) and reads the wiring's capacitance from the extracted gl_wires;
the model eye opens 87.0 (ss_hot) to 98.1 %; the project row buffer_pole, 2867 (ss_hot) to
4365 MHz against the plan's 1.5 GHz, catches the narrow_follower fault, CI run of 655c21b.

Not covered by any case: the gyrator's own M1-M2 loop has no loop-gain figure (its break point,
M2's gate, lies inside the drawn gl_postamp); peaking and the transients are its only evidence.
The drawn core is extracted with capacitance only, so the post-amplifier's gate resistance (its
22.5 um fingers are contacted at one end, about 0.5 kOhm against 120 fF by hand, a pole near
2.5 GHz) is not simulated.
