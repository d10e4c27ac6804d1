Design review
=============

The plan was reviewed before design work by reading the specification and the architecture and working concrete cases through them. The findings and what became of them are below. "Covered by" names the bench or make target that exercises each case and the figure it printed, taken from the schematic at the typical corner unless stated. A case whose run cannot finish yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Reference step at 300 uA. After the half-pulse chain ends, comparisons wait for CLK32K and VOUT falls 19.5 mV a period, so the rail leaves the 10 mV band at every period.
     - serious
     - The DVS level holds the arm latch. A decision that fires no pulse starts the one-shot as a timer, whose end clocks the next comparison. DVS is held through a 100 us window.
     - dvfs at 10 uA and 300 uA (row dvfs_settle). Not measured: the whole-circuit transient stops (design notes).
   * - DR2
     - PD rises during a load transient. PD reached only the reference and the controller, so the arm latch kept firing pulses, and a DVS edge in power-down charged VOUT.
     - serious
     - PD acts from its pin in the pulse path: it clears the arm latch, blocks comparator clocks and masks DET and DVS. The header opens only once the pulse in flight has ended through the zero-current comparator. DET is forced low in power-down.
     - powerdown, PD raised inside a high-side pulse of a 5 mA burst, then DVS toggled (row powerdown). Not measured: the whole-circuit transient stops.
   * - DR3
     - Wake-up at ff_hot took 127 to 159 us because wake was armed on CLK32K edges after a synchroniser, and the detector could take the controller out of wake.
     - serious
     - BIAS_OK releases the reset and the wake latch in the pulse path arms it at once. The wake latch clears on the first decision that fires no pulse. The controller resets into wake, which forces TON / 2 until READY and has priority over load transient.
     - make wake (transistor run from VOUT at 0 V with 300 uA, prints wake_us). Not measured: the run stops at the PD release.
   * - DR4
     - Droop at ss_cold with the step just after a pulse came to 99 to 104 mV, as the budget had taken only 10 mV of ripple before the step.
     - serious
     - The droop bench steps the load just after a low-side turn-off. The guard band is trimmed to 25 mV, the detector delay is at most 1.5 us at ss_cold and the peak current at VIN 1.5 V is 35 mA.
     - droop (rows droop, droop_mismatch, guard_band, guard_band_mismatch). Detector delay from ctdet_block: 0.83 us (tt), 1.25 us (ss_cold), 0.54 us (ff_hot). The converter step is not measured.
   * - DR5
     - Efficiency at 10 uA at ff_hot came to 66 to 68% with 2.4 uW of switch leakage.
     - serious
     - Switch and driver leakage at most 0.25 uA at ff_hot and VIN 2.5 V, control at most 0.12 uW.
     - make leakage, pswitch with both drivers and level shifters: 0.78 nA (tt), 0.24 nA (ss_cold), 81.3 nA (ff_hot) from VIN. The model row efficiency_10u is not built yet.
   * - DR6
     - CLK32K kept clocking reset flip-flops in power-down, about 38 nA against 30, and the cells drew about 24 nA in idle against 10 budgeted.
     - serious
     - A PD header removes VDDL from the pulse path and the controller, with clamped outputs. The controller has 9 flip-flops. Cells are budgeted at 20 nA in idle.
     - idle and powerdown with the controller as synthesised sg13g2 gates (rows quiescent, powerdown). Not measured: the whole-circuit transient stops.
   * - DR7
     - About 27 whole-circuit transients of 1.6 ms took some 45 minutes on 8 cores.
     - serious
     - The load300 window is twelve CLK32K periods from a settled start, counting the capacitor's energy change. The thirty-period run is a make target.
     - CPU times in the README. The whole-circuit runs do not finish, so no load300 CPU time is recorded.
   * - DR8
     - Efficiency at 300 uA at ff_hot fell to 77 to 80% with a 45 mA code.
     - serious
     - The code table gives 57 mA at VIN 2.5 V nominal, 50 mA at the one-shot's short end, and 35 mA at VIN 1.5 V. Every bench computes the code from VIN and VREF by that table.
     - load300 (row efficiency_300u). The table is in the README. Not measured.
   * - DR9
     - The zero-current comparator was wired to LX with sg13_lv devices, which see 2.5 V during the on-time and -0.7 V in the dead time.
     - serious
     - LX is sampled through an sg13_hv_nmos switch driven by the low-side gate and the input is clamped to VSS while the switch is open.
     - make zcd-lv (zcd_block at ff_hot, VIN 2.5 V): lv_max_v 1.47 V, the largest voltage across any terminal pair of an sg13_lv device, against VDDL of 1.32 V. The sampled node stays within -75 mV and +13 mV of VSS, so LX itself reaches no sg13_lv device. The pair that sees 0.15 V more than VDDL is not yet identified (pending).
   * - DR10
     - The 5 mA zero-current window is 2 mV at LX, and a 3-sigma early turn-off costs about 6% at 300 uA.
     - serious
     - The threshold is offset by design to cancel the delay to the low-side gate, with an estimated offset sigma of 0.5 mV.
     - rows efficiency_mismatch and regulation_mismatch (5 samples). Not measured. zcd_block trip current 2.80 mA (tt), -0.07 mA (ss_cold), 5.48 mA (ff_hot), so ff_hot is outside the 5 mA window.
   * - m1
     - Above about 0.5 mA the detector paces the rail, and the ripple at 300 uA is 40 to 52 mV against the 15 mV stretch row.
     - minor
     - Stated here and to be stated in the datasheet. Timer pacing of pfm under heavy load is a later mode.
     - stretch row ripple. Not measured.
   * - m2
     - The pulse path and controller budget of 10 nA in idle was below the Liberty figures.
     - minor
     - Re-budgeted at 20 nA.
     - row quiescent. Not measured.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The logic was in reset only while unpowered, so after PD fell the switched supply returned with the reset released and latches in any state. The high side could wake on with no one-shot running.
     - serious
     - The logic reset is BIAS_OK and not PD, so it is held until the reference has started, long after the header has closed. The pulse latches are reset at wake (BIAS_OK low with PD low) but not by PD itself, so a pulse in flight still ends.
     - powerdown and make wake. A gate-level wake run with the latches forced to the wrong states first is not built yet (pending).
   * - R2
     - A CLK32K edge inside a 5 mA burst could restart the one-shot while the high side is on, nearly doubling the on-time.
     - serious
     - The clock request is taken only while the path is idle (no comparison, pulse, timer or low-side phase), so edges inside a burst are dropped. The request flop samples the idle level on the clock edge, which leaves a metastability window rather than a mutual-exclusion element.
     - A clock-phase sweep at 5 mA is not built yet (pending).
   * - R3
     - With DVS high the code stays at TON / 2 and a 10 mA load cannot be carried at VIN 1.5 V.
     - serious
     - From the second CLK32K edge after DVS rises, an asserted detector selects the full TON without a clock.
     - A dvfs run at 10 mA and VIN 1.5 V is not built yet (pending).
   * - R4
     - At VIN 2.5 V a half pulse moves VOUT by about 7.5 mV, leaving no room in the 10 mV band for comparator offset or a slow one-shot.
     - serious
     - Not fixed. The comparator offset sigma is 2.7 mV from a 20-seed mismatch sweep of the comparator run outside the sign-off configuration, and the one-shot's on-time is +10.4 to +11.0% at ss_cold (oneshot_block).
     - dvfs over mismatch and at VIN 2.5 V with slow passives is not built yet (pending).
   * - R5
     - Trimming the guard band again at each corner hides the drift of a part that is trimmed once at test.
     - serious
     - The droop bench searches GTRIM once per part at 27 C and VDDL 1.2 V, then keeps that code at the corner's temperature and supply.
     - droop (rows guard_band, guard_band_mismatch). Not measured while the converter step cannot run.

Review of the first cut
-----------------------

The first cut was read block by block and its benches were rerun. The repairs below carry figures from the schematic, from the runs named. A run marked "sign-off run" is ``signoff run signoff/huaca_rail.toml`` in CI; the others are ``signoff sim`` of the same bench at the corner named, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Whole-converter transients died with "Timestep too small" at switching events (the BIAS_OK snap with the reset release, zero-current trips). PSP103 has no voltage limiting and a diverged Newton iterate poisons every retry.
     - serious
     - A bench-side step governor (bench/governor.sp) ticks at 0.5 ns through every event of the converter, at 5 ns through the quiet parts of a pulse and the approach to the BIAS_OK snap and the pacer's end, and not at all between events. Each approach is recorded in the design notes.
     - Every converter bench and the wake deck at every corner and sample in the clean-clone CI runs of 13eab87 and cf965f9, dvfs at ss_cold with 300 uA in 2,494 and 2,302 s. At tt every converter bench and the wake deck also finished with tmax 49 and 91 ns, 0.7 and 1.3 times its 70 ns, with the repaired zero-current comparator (scratch runs of 2026-12-23, design notes); powerdown did so once its trigger's own edges had governor windows.
   * - L2
     - Converter decks called ``tran 5n ...`` with no maximum step.
     - serious
     - Every converter transient gives its tmax (70 ns), and the governor bounds the step only near events.
     - CPU times in the README.
   * - L3
     - A pulse costs thousands of accepted steps, so a bench's cost is set by its pulse count.
     - serious
     - Benches start from power-up with VDDL ramped and PD low, with the governor over the BIAS_OK snap, and are sized by pulse count. A governed full pulse now takes about 4,900 steps (load300 at tt).
     - CPU times in the README.
   * - L4
     - The droop bench's phase run started 3 mV above VREF and passed only for a trip point near the typical one.
     - serious
     - One run: the rail starts 3 mV below VREF, and a bench-side flop steps the load 10 uA to 5 mA (100 ns edges, for 10 us) at the first low-side turn-off in pfm after READY. A run with no such turn-off fails with that reason. The run lasts up to 800 us, because the wake of one sample ended 11.7 mV above its first pfm trip.
     - droop (rows droop, droop_mismatch, guard_band, guard_band_mismatch). signoff sim at tt with five samples, before the comparator's half-pulse repair: droop 51.76 mV, samples 39.26 to 58.49 mV, sample 5 stepped at 765.4 us. CI run of d44fd7a: 51.21 (tt), 55.82 (ss_cold), 57.65 mV (ff_hot), samples 39.30 to 58.75 mV.
   * - L5
     - The powerdown bench could pass with PD outside a pulse or with a pulse after PD, and its 10 uA sink drove VOUT to -0.5 V.
     - serious
     - ipd_na is printed only when PD rose inside a high-side pulse and no pulse followed, otherwise the run fails. PD is clocked by the first rising LX edge after the trigger is armed. The load stops at 0 V.
     - powerdown at tt in the CI runs of 13eab87 and cf965f9: 3.18 nA; scratch runs at tmax 49, 70 and 91 ns: 3.177 nA, PD at 37.25 us inside a pulse, no pulse after it.
   * - L6
     - With DVS holding the arm latch, the one-shot ran as the pacing timer and its 96.5 uA comparator bias stood through the tracking window.
     - serious
     - A pacing timer (cell pacer, an rppd and MIM ramp with a starved threshold stage) paces held comparisons, and the one-shot runs only for a real pulse. The dvfs bench prints idvs_ua, the mean supply current over the DVS window.
     - pacer_block: 0.727, 0.764 and 0.718 us, 1.00, 0.77 and 1.40 uA while running, 0.13, 0.05 and 1.41 nA idle (tt, ss_cold, ff_hot). dvfs idvs_ua.
   * - L7
     - Control leakage at ff_hot, with the one-shot at 70.5 nA and the zcd at 29.6 nA.
     - serious
     - Idle-off switches, footers and holds of both blocks are thick-oxide devices, and the one-shot's ramp reset is pulsed after RUN falls. ``make leakage`` prints the static current of each block at each corner.
     - make leakage at ff_hot: one-shot 3.39 nA, zcd 5.24 nA. At ff_hot the pulse path's cells (226.9 nA, measured in reset, with the pacer's pins) and the detector (50.2 nA) dominate the control's 320 nA.
   * - L8
     - In the zcd, o2 undershot to -0.15 V when EN fell and kk floated to 1.53 V, 1.47 V across an sg13_lv pair at ff_hot.
     - serious
     - o2 is held at VSS from the clamp node, and xk and xks are swapped so that kk sits at VDDL while idle.
     - make zcd-lv: lv_max_v 1.408 V at ff_hot, against VDDL plus 0.1 V (1.42 V).
   * - L9
     - CI took 46 minutes, most of it in runs that stopped.
     - serious
     - Follows from L1 to L3.
     - CI wall time in the README.
   * - L10
     - Style: two subcircuits in cir/bias.sp, capitalised comments, mixed inline comment characters, summary docstrings, an unrolled check in zcd_block.
     - minor
     - The reference core is cir/bias_core.sp, comments are lower-case labels with ``;`` inline, scripts have no summary header, and zcd_block checks its device pairs in a loop.
     - Read at this review.
   * - L11
     - The three big benches at their caps came to some 264 CPU minutes.
     - serious
     - DVS is held 40 us, the step plus about 35 us, as the step settles in 3.3 to 5.0 us. load300 measures three CLK32K periods from the first edge after READY.
     - CPU times in the README.
   * - L12
     - A settled start left the logic in whatever state the operating point found.
     - serious
     - Every converter bench starts from power-up, so the reset at BIAS_OK defines the logic. Each fails unless BIAS_OK and READY are high, MODE is pfm and the arm latch is clear as its window opens (load300, dvfs, idle, droop).
     - tests of tools/figures.py on a waveform with the arm latch set and with MODE still in wake, both of which must fail.
   * - L13
     - No CI run released PD or ramped VDDL on the whole circuit.
     - serious
     - The wake deck (VDDL ramped with PD high, PD released with VOUT at 0.98 x VREF, controller as gates, stopped at READY) runs at every corner as the row wake_ready.
     - wake: 15.74 us (tt), 8.96 us (ff_hot), BIAS_OK 14.79 and 8.29 us after PD.
   * - L14
     - At 300 uA the pattern of skipped clock edges repeats about every 24 periods, and a mean over a few periods swings by up to 1.5 points of the 2% limit.
     - serious
     - The regulation figure is the trip point that the loop holds, bracketed by the decisions that fired and did not fire since BIAS_OK, plus the mean ripple above it, (q - d)/2C, from the measured pulse step and fall per period. It does not depend on the window's phase.
     - tests/test_figures.py: a synthetic skip pattern in two phases gives the same figure within 0.1 mV while the plain window means differ by 10 mV. load300 at tt, VREF 0.8 V: -1.38 mV held against +2.36 mV for the window mean.
   * - L15
     - At 300 uA VOUT swung between 0.782 and 0.801 V.
     - observation
     - None for this cut. The ripple stretch row stays missed, as m1 foresaw.
     - load300 at tt, VREF 0.8 V: ripple 19.5 mV.
   * - L16
     - LX undershoots to -1.11 V at the high-side turn-off and sits at -0.67 V in the dead time.
     - observation
     - The zcd's clamp holds its sampled input.
     - zcd_block: sampled node at least -97.9 mV (tt), -110.2 mV (ss_cold), -107.7 mV (ff_hot).
   * - L17
     - The wake burst retriggered from each low-side turn-off.
     - observation
     - None needed.
     - load300 at tt, VREF 0.8 V: decisions at 19.84, 20.08 and 20.32 us, the last firing no pulse.
   * - L18
     - A 0.2 V step of half pulses took about 35 pulses, because the full code came back only from the second CLK32K edge after DVS rose.
     - serious
     - While DVS is high an asserted detector selects the full code at once, and half pulses finish the last 25 mV.
     - apg_block: code full with DVS and DET high, 2.27 ns from DET (tt). dvfs in the CI run of 13eab87: settle 4.36, 6.33 and 3.34 us at 300 uA (tt, ss_cold, ff_hot) and 3.42 us at 10 uA and ff_hot; at 10 uA the last full pulse overshot to 17.4 mV above VREF at tt (never settled) and 10.8 mV at ss_cold (37.04 us), so dvfs_settle is pending.
   * - L19
     - READY waited two to three CLK32K periods for the controller's synchroniser after wake.
     - serious
     - READY and the full code follow the pulse path's wake latch, and MODE leaves wake with it.
     - apg_block: READY 0.47 ns after the decision's DONE (tt). wake: READY 0.95 us after BIAS_OK (tt).

Review of the converter runs
----------------------------

The converter decks were read and rerun at other conditions outside CI. The repairs below carry figures from the schematic, from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Reference step at 10 uA: the full code followed the detector, whose release lags the rail by 0.83 to 1.25 us, so the last full pulse took the rail 17.4 mV above VREF at tt and it never came back in the hold.
     - serious
     - Each pulse is chosen inside the comparison it follows. Two band comparators (sa_band) are clocked with the main one while DVS is high, and the pulse starts only once all three have decided.
     - row dvfs_settle at every corner (CI run in the README).
   * - C2
     - A single full/fine threshold cannot suit every VIN: full pulses are 25 mV at VIN 1.8 V and 38 mV at ss, 70 C and VIN 2.5 V.
     - serious
     - The full threshold is at least 28 mV below VREF at 3 sigma (rows band_full_threshold and band_full_corners), so the largest full pulse lands within VREF + 10 mV; the half threshold (rows band_half_threshold, band_half_corners) lets a half pulse land within the band; TON / 4 finishes the step.
     - make dvfs-hivin (ss at 70 C, VIN 2.5 V, 10 uA: settle 2.69 us, largest fine pulse 10.12 mV, over the band budget; doc/crossings.md) and dvfs at every corner, which print the pulse counts and the largest fine pulse of the finish. The ss-at-70-C step ran as a CI row until CI's time pushed it out (design notes).
   * - C3
     - With the pacer at 1 to 2 us the rail falls I T / C between paced comparisons, so the band holds only up to a load limit.
     - serious
     - The limit, C (10 mV - 3 sigma) / T_pace, about 1.6 mA, is in the README's pin table. make dvfs-heavy runs DVS held at 10 mA and VIN 1.5 V.
     - make dvfs-heavy: had not finished after 90 minutes (doc/crossings.md); the escalation to the full code after consecutive fine pulses is not built (dvfs_10ma_vin1v5 in signoff/pending).
   * - C4
     - The main comparator's 2.7 mV offset sigma left no room in the 10 mV band for the last fine pulse.
     - serious
     - The pair is 24/1 um instead of 24/0.25 um, with a small MIM from the clock to VREF that cancels its extra kickback; the offset over 30 samples is -4.11 to +4.00 mV at 3 sigma about the mean, within the 5 mV that the largest quarter pulse leaves.
     - row comparator_offset (sa_offset, 30 samples at tt).
   * - C5
     - With a hold of 25 us or less the settle figure could not fail.
     - serious
     - DVS is held 38 us, and the measurement fails when the rail is outside the band as DVS falls or when DVS falls less than 30 us after the rail settled.
     - tests/test_figures.py: a synthetic rail 17 mV high through the hold fails, as does one 15 mV low as the window closes and one whose hold after settling is 15 us.
   * - C6
     - Every converter run paid a fixed start (operating point, VDDL ramp, BIAS_OK and a wake of half pulses) of 334 s at tt in dvfs, about a third of the CI's CPU.
     - serious
     - Converter decks start from the trivial operating point, with VDDL and the SoC supply ramped from zero in 10 us and PD held high until 12 us (with the supplies up at time zero the operating point failed at ss_cold), and hold the rail just above VREF so that wake fires no pulse; the pacer runs at 1.2 to 1.7 us. The start costs about 70 s at tt in load300 (438 s of analysis before, 371 s after). The band's fine pulses then made dvfs dearer than the start saved: 3,855 s at tt with 300 uA, and at ss_cold it does not finish within the bench's limit (design notes; bench_cpu_time, dvfs_fine_pulses and dvfs_settle in signoff/pending).
     - CPU times in the README, from the CI run named there.
   * - C9
     - The pulse path's wake with forced wrong states and CLK32K edges across a burst were planned as whole-converter runs.
     - serious
     - Both are block benches of the pulse path (apg_wake_forced, apg_clock_phase). They found HSON and LSON rising at wake and a 156 ps metastability window; the pulse outputs are now clamped until BIAS_OK and a mutual-exclusion latch orders the clock edge against the idle level.
     - rows wake_forced_states and clock_phase_sweep at every corner, and at the four crossing corners (0 faults, doc/crossings.md); make bursts had not finished after 90 minutes (bursts_5ma in signoff/pending).
   * - C10
     - The converter decks repeated their surroundings, and the droop command bench carried its deck as a Python string.
     - minor
     - bench/converter.sp holds the supplies, board, pins, load enable, macro and governor; droop is a plain deck.
     - read at the next review.
   * - C11
     - The regulation figure assumed clock-paced decisions, and a detector-paced window would print a wrong figure.
     - serious
     - load300 fails, with that reason, when the arm latch is set inside its window.
     - tests/test_figures.py: a synthetic detector-paced rail fails.
   * - C12
     - The mean supply current over the DVS window was almost all the step's charge.
     - minor
     - dvfs also prints the VDDL current over the settled part of the hold (itrack_ua), the pulse counts of the step and the hold, and the largest fine pulse of the finish. MODE's lag of three CLK32K edges is stated in the README's pin table.
     - dvfs at every corner.
   * - C13
     - The droop bench trimmed one mismatch draw and stepped another.
     - serious
     - The trim is searched on the converter deck itself (alterparam and reset keep the draw), at 27 C and 1.2 V, then the same code is measured at the corner and the load stepped; the detector's trip after the step (det_trip_mv) is printed beside guard_mv. The trim and corner runs use a stand-in of the controller, since the co-simulation runs once a process, and only the step run loads it.
     - rows droop_mismatch and guard_band_mismatch (CI run in the README). droop at tt: guard_mv 24.45 mV, the trim run's to the last digit, det_trip_mv 33.21, droop 52.04 mV; ss_cold 24.10, 37.29 and 56.88 mV, the same within 0.01 mV at tmax 49 and 91 ns; ff_hot 28.81, 34.49 and 57.75 mV (signoff sim droop, 2026-12-23, schematic). make droop-samples over 10 samples at tt: droop 49.85 to 55.44 mV, guard band 22.54 to 25.99 mV (2026-12-24, doc/crossings.md).
   * - C14
     - A 5 mA step 1.9 us after READY drooped 106 mV at ss_cold: the detector's wake-up mask outlasted READY.
     - serious
     - Mask capacitor halved; the mask ends before BIAS_OK at every corner.
     - droop_ready: 36.15, 40.58, 35.40 mV (CI run of d3b2497).
   * - C15
     - The README gave MODE's lag as two CLK32K edges, read wake_ready as a wake-up from 0 V, and gave ripple as if over all periods.
     - minor
     - The pin table says three edges, the wake_ready row names its deck's start, and the ripple row its three-period window.
     - read against rtl/mc.sv and the decks.
   * - C16
     - Quiescent and power-down current at 70 C: 194.58 and 38.71 nA.
     - serious
     - High-side switch halved; power-down met. Logic leakage alone (115 nA) exceeds quiescent's limit; three attempts recorded, row pending.
     - powerdown_hot 28.86, quiescent_hot 184.85 nA (CI run of d44603d).
