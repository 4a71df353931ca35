Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan followed. The
reviewers worked concrete cases through the plan at the worst corner and reported only faults they
could show. Each fault below changed the plan.
The latest result of each is kept in the project's review table, Review status.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The gyrator's DC impedance is 1/(gm2 (1 + gm1 r_Y)) and M2 carries the whole post-amp
       current, so the post-amp gain at 1 MHz is 0.05 to 0.1 and Zt falls to 45 to 55 dBOhm.
     - high
     - R_Y sets a shelf of at most 2; a sink at VPOST takes half the post-amp current; the gain
       moves into the TIA (Rf 4 to 5.5 kOhm, A of 8 or more).
     - ac bench (post_gain, shelf_db); rows zt and noise
   * - DR2
     - M1 is saturated only if V_SG of M2 is below V_T of M1, which no corner gives, so the
       inductance vanishes.
     - high
     - M1's gate takes k VPOST from a poly divider (k about 0.6).
     - wake bench m1_sat_mv; project row m1_saturation, 50 mV or more at every corner
   * - DR3
     - Power-down clamps only current-source gates; the post-amp and input devices stay on
       through their signal nodes, 0.5 to 1 mA at ff.
     - high
     - Series pfet above Rs; TOUT, VPOST, Y and OUT pulled to VSS; lvt buffer at L of 0.3 um or
       more.
     - pd_current row at ff; planted fault that removes the series switch
   * - DR4
     - The start-up injector fights the power-down clamps, and the wake bench would not start
       from zero current.
     - high
     - Start-up gated off by PD.
     - wake bench bias_start_ns; planted fault that removes the start-up branch
   * - DR5
     - VTUNE on a PMOS gate scales the Y current by 1000 at ss and shorts the pin to VDD when
       clamped in power-down.
     - high
     - Y current mirrored from the bias; VTUNE drives only a degenerated nfet gate that trims it;
       the clamp sits on the internal mirror gate.
     - wake bench vtune_na; ac at VTUNE low, nominal and high for the datasheet
   * - DR6
     - Wake taken against the trace's own end passes a dead bias or a run cut short.
     - high
     - Final value from a .op at PD low; fail on a short run, an end outside the band, a dead
       bias line or a drifting end.
     - pytest: dead start, cut file with a consistent header, ramp that never settles
   * - DR7
     - A VLS filter below the noise band takes about 100 us to settle; a 10 MHz pole lets about
       55 nA of replica noise in.
     - medium
     - A wake pulse that shorts the filter resistor, or one fast pole with the replica's noise
       under 20 nA.
     - wake rows at every corner; noise bench ils_share_pct
   * - DR8
     - The noise budget left out the buffer's tail and unfiltered bias lines (87 to 175 nA).
     - high
     - Bias lines low-passed by poly and a MOS gate; degenerated buffer tail.
     - noise bench buffer_share_pct; noise row
   * - DR9
     - A gyrator zero set by output conductances does not track the TIA's corner; peaking reaches
       1.56 dB at ff_cold with mismatch.
     - medium
     - R_Y dominates r_Y so the zero 1/(R_Y C_Y) tracks the TIA; shelf at most 2.
     - peaking row with 30 samples; peaking at every corner
   * - DR10
     - The sequencer sees PD only through its synchroniser: READY unknown at start, late to fall,
       short PD pulses lost, COUNT 0 and wrap misbehave.
     - high
     - PD resets the synchroniser, counter and READY asynchronously; saturating counter.
     - the seq bench's cases (rows seq_failures, seq_reset): a 0.3-period PD pulse, PD with CLK
       stopped, COUNT 0 and 255, READY low right after PD rises; fault counter_wrap
   * - R1
     - A 40 ns power-down does not re-arm a one-shot wake pulse timed by an RC from PDB, so VLS
       recovers through a 32 us filter and the next wake takes about 100 us.
     - high
     - Any wake pulse has its timing node reset by the clamp that discharges VLS. The present
       design has no pulse (VLS has one pole near 17 MHz), and a wake after 5, 40 and 150 ns of
       PD shows no such delay.
     - project row rewake (PD high for 5, 40 and 150 ns) at every corner
   * - R2
     - The replica loop that sets VLS has no stability check, and the VLS filter hides an
       oscillation that the ac and noise benches cannot see.
     - high
     - The replica loop is compensated ahead of any filter resistor and gets a phase-margin or
       ringing figure at every corner, with the resistor shorted and in circuit.
     - stb bench replica_pm_deg, project row replica_pm at every corner
   * - R3
     - With PD low at power-up the sequencer never resets, and a counter that starts above COUNT
       raises READY before the bias has started.
     - high
     - A power-on reset input, combined with PD in the asynchronous reset; an Icarus case that
       starts with PD low and applies only that reset.
     - the seq bench's first case, which starts with PD low and applies only POR (rows
       seq_failures, seq_reset)
   * - R4
     - A wake pulse timed by an RC stretches at ss with high passives but shrinks with slow
       transistors and low passives, freezing VLS before the bias has settled.
     - high
     - A wake pulse, if used, ends on a signal that the replica has settled, and the wake bench
       runs at slow transistors with low passives at 1.62 V and -40 C.
     - no wake pulse; wake and rewake rows; that crossing run once outside CI, on the pending
       list for the post-amplifier's margin
   * - DR11
     - ILS is fixed at its typical value, so the post-amp current runs from 22 uA (ss, receiver dead) to 1.32 mA (ff, M1 in triode); a source-only level shift cannot serve ff.
     - high
     - A fixed degenerated sink and a VLS-driven degenerated source at IIN; a replica loop sets VLS.
     - rows zt, bw, peaking and wake with 30 samples at every corner; wake bench ipost_ua; project row m1_saturation
   * - DR12
     - At ss with VPOST at its 0.9 V floor, OUT is 0.12 V and the buffer's tail is in triode.
     - medium
     - VPOST between about 1.05 and 1.28 V at ss; a tail saturation figure.
     - wake bench tail_sat_mv; project row tail_saturation; headroom row
   * - DR13
     - The locked rows with 30 samples ran their mismatch at typical only.
     - medium
     - The lock runs those samples at all five corners; the duplicate project rows are gone.
     - the locked rows zt, bw, peaking, wake
   * - DR14
     - The sim bench printed a swing that no row judged.
     - medium
     - Locked rows link and link_mismatch on sim.bit_errors.
     - sim bench bit_errors and eye_mv; pytest cases for planted errors, a flat OUT and an inverted OUT
   * - DR15
     - No loop gain was computed; a replica loop would have had no stability figure.
     - medium
     - Locked row tia_pm from a loop-gain bench broken between Rf and IIN; project row replica_pm.
     - stb bench tia_pm_deg and replica_pm_deg at every corner; pytest two-pole loops
   * - DR16
     - The supply was never ramped with PD held low.
     - medium
     - Locked row startup: 0 to VDD in 10 us with PD low.
     - powerup bench settle_ns at every corner; the no_startup fault also fails it
   * - DR17
     - A loop that holds the post-amp current at N times an NB current inherits the bias spread and starves M2 at ss.
     - high
     - The replica copies the whole post-amp with its VPOST loads and holds the replica M2's current at 1.6 NB units.
     - wake bench ipost_ua; project row m1_saturation; rows zt, bw, peaking at ss and ff with 30 samples
   * - DR18
     - A CMP node clamped to VDD slews back on a small current: about 470 ns of wake at ss.
     - high
     - VLS rests at VSS in power-down with both level-shift sources switched off; at wake the replica's own excess current slews it up, after a level detector on NB releases it. No timed pulse.
     - wake row with 30 samples at every corner; rewake row
   * - DR19
     - The replica's noise enters the main ILS N-fold inside the loop bandwidth.
     - medium
     - N = 4; the replica is its own noise share.
     - noise row at every corner; noise bench replica_share_pct
   * - DR20
     - A wake pulse that shorts a slow VLS filter ends early and never fires at power-up.
     - high
     - No pulse; the loop capacitor itself is the VLS line's one slow pole.
     - startup row; wake row
   * - DR21
     - With k = 0.6 VPOST sits on the post-amp's ceiling at ss, and a replica drain at CMP would hold a saturated replica while the main device is in triode.
     - medium
     - The replica post-amp drains into its own VPOST copy, and both M2 drains sit on matched sense diodes.
     - project row post_saturation at every corner
   * - DR22
     - Light moves the DC point that the replica cannot see: at ss the pattern's 1 level drops M2
       from 72 to 16 uA and raises Zt by 6.8 dB, and OUT reaches VSS at 25 (ss) to 50 uA (ff) of
       ambient light.
     - high
     - Rows at the pattern's mean; M2's share at the 1 level; gl_dcr, a slow loop with a light
       source of its own into IIN, takes ambient light out.
     - light bench (light_link at 0, 20 and 50 uA, light_pp, light_mismatch); level bench
       (m2_level); rows zt_mean, bw_mean, peaking_mean, noise_mean
   * - DR23
     - The noise row holds by 0.01 nA at the ff, 1.62 V, 85 C crossing and fails there at VTUNE
       1.2 V (120.7 nA).
     - high
     - A 110 nA target; the trim range limited to what the crossing holds.
     - project rows noise_crossing and noise_crossing_trim; noise bench share figures
   * - DR24
     - The VTUNE ends break the M1 and post-amplifier margins (46.8 and 47.6 mV), and COUNT 34 at
       100 MHz raises READY before OUT is valid at ff and VTUNE 0.6 V.
     - medium
     - The datasheet's trim range is what the trim rows hold; COUNT from the worst wake over the
       range with mismatch.
     - project rows m1_, post_, tail_saturation_trim, wake_trim, wake_trim_mismatch (30 samples
       at ff, VTUNE 0.6 V)
   * - DR25
     - gl_replica holds its VLSF filter on a MIM capacitor, off the specification's device list,
       and gl_bias and gl_buffer use resistor widths that the kit's generator cannot draw.
     - medium
     - MOS gate capacitance; every res_high_po at a drawable width, wider as units in parallel.
     - pytest tests/test_devices.py over every cell; power row at tt
   * - DR26
     - The link count slices with the simulator's tolerance as its only margin, so an eye of
       0.004 mV counts as error-free.
     - high
     - A bit within 7 sigma of the slicing level is an error, sigma from .noise runs in the same
       deck.
     - locked rows link and link_mismatch; pytest: a known eye and sigma at the 7-sigma line,
       both orders of the levels
   * - DR27
     - Supply ripple is amplified: OUT/VDD is 2.2 at 100 MHz at tt.
     - low
     - A psrr bench whose figures the datasheet states; no bound.
     - psrr bench (supply_gain_1m, supply_gain_100m, supply_na_per_mv), reported rows
   * - DR28
     - A slow loop reset at every PD edge needs about 6 us to take up 50 uA, and no reset fires
       at power-up with PD low.
     - high
     - gl_dcr acquires in a fast mode set by PD or by the bias being down, at power-up too, and
       ended by a level detector on its own error.
     - project rows wake_light, rewake_light, startup_light; dark wake rows with 30 samples
   * - DR29
     - A one-sided loop with a threshold above four sigma of the main-to-replica offset leaves
       the pattern's mean uncancelled.
     - high
     - The plan's two-sided loop on VLSF was built and broke the dark wake with its offsets
       (Design failures, Light); gl_dcr is one-sided with a threshold designed for 7 uA, and the M2 row that
       the finding predicts to fail is open.
     - level bench (m2_level); light rows; link_mismatch
   * - DR30
     - A drawn parent is extracted flat, so a macro could not be broken at RFI or at the loops'
       gates.
     - medium
     - The wiring between blocks is a leaf of its own, gl_wires, so every row runs on extracted
       leaves and extracted wiring; the macro is checked whole (DRC, LVS, LEF, its own Zt row);
       gl_dcr's loop is broken at its input, where it is active.
     - stb bench (tia_pm, replica_pm); stb_dcr bench (dcr_pm, dcr_pm_fast); the kind-analog run's
       DRC, LVS and LEF of gl_rx, row rx_zt, fault macro_open_nb
   * - DR31
     - Sigma over 250 MHz at the dark point understates OUT's noise (0.76 against 0.41 mV at tt)
       and leaves out the 1 level's gain and shot noise.
     - high
     - Sigma to 10 GHz at both levels, the larger taken, plus the 1 level's shot noise.
     - sim bench noise_sigma_mv, sigma0_mv, sigma1_mv, shot_mv; pytest
   * - DR32
     - A 105 nA noise target has no affordable lever.
     - medium
     - 110 nA, first by taking the replica's share out of the band.
     - noise bench at every corner, the crossing and both VTUNE ends; pending until met
   * - DR33
     - Slow transistors, low passives, 1.62 V, 85 C was never run: the post-amplifier leaves
       saturation, Zt 64.8 dBOhm, noise 141 nA.
     - high
     - VPOST's sink cut to four half-width units; the level-shift sink lvt.
     - crossing configuration's rows
   * - DR34
     - Fast transistors, high passives, 1.98 V, -40 C was never run: VLS, released while the
       bias settles, winds up; wake 485 ns.
     - high
     - The hold's detector regular-Vt and weak, releasing near NB's final value.
     - crossing configuration's row crossing_wake
