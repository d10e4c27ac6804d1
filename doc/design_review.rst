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
