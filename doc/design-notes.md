# Design notes

Failures met while building the first cut, each with its cause and the fix or the state it was left in. Figures are from schematic runs at the typical corner unless a corner is named.

## Whole circuit

**Whole-circuit transients stopped with "timestep too small".** Transients of the complete converter stopped at an event in the pulse path: the reset release when BIAS_OK rises, the header turning on when PD falls, or a zero-current trip. PSP103 has no voltage limiting, and ngspice retries an OSDI device from the diverged Newton iterate, so one long step into a switching cascade ends the run. Simulator settings did not cure it: trapezoidal and Gear integration at reltol 1e-3 and 1e-4, backward Euler, abstol from 1e-15 to 1e-9, vntol up to 1e-3, trtol 1 to 50, xtrtol 7, itl4 up to 200, rshunt 1e9 to 1e14, cshunt, gmin 1e-9, pivtol and pivrel, KLU, newtrunc, plain step limits from 0.5 ns to 100 ns, slower reference edges, a decoupled switched rail, ideal resistors in place of the kit resistors, and a copy of the MOS cards with gate current and GIDL switched off. The benches now carry a step governor (bench/governor.sp), which keeps every step short only where a cascade can start. Approaches, in the order tried on the schematic at tt:

| approach | result |
|---|---|
| ticks every 0.5 ns while busy or compare is high, windows at the rising CLK32K edges, 20 mV window on the reference's Schmitt node (load300 from power-up, Gear, tmax 70 ns) | passed every event to 215.6 us: BIAS_OK, a wake burst of two half pulses, three pfm pulses; 403 s of analysis, 34,257 steps |
| the same with trapezoidal integration | passed, 351 s, 30,731 steps; Gear was kept, because the saving is 13% |
| the same on the wake deck with the controller as gates | stopped at 17.26 us, on a CLK32K falling edge, which moves the master latches of the controller's flops. Falling edges now get windows too |
| the same on the idle deck with tmax 200 ns | stopped at 19.66 us, one 200 ns step before the BIAS_OK snap: the Schmitt node was 9.8 mV below VDDL, under the 20 mV window. A second tier now ticks every 5 ns from 2 mV, and 0.5 ns from 10 mV |
| powerdown deck | stopped at 6.65 us, during the VDDL ramp, in the bench's own PD trigger, whose cells sat on the ramping SoC supply. The trigger cells now sit on a supply that is up from the start |
| pulses ticked at 5 ns through the quiet parts of a pulse, 0.5 ns for 45 ns after each switch command, while the one-shot ramp is within 60 mV of its threshold and while LX is above -6 mV in the low-side phase (load300, tt) | passed; a full pulse took 4,926 steps instead of 6,213, and the run 403 s instead of 479 s, with the same figures to 0.01 points. The LX window now opens at -3 mV, where the ZCD still has about 60 ns to trip |
| the same at ss_cold and ff_hot (load300, VREF 0.8 V) | passed every event to 215.6 us, 416 s and 369 s |
| the pacer in the pulse path (load300, dvfs, droop at tt) | stopped at 21.0 us, 0.7 us after the wake burst, where the pacer started by the last decision of wake ended. Its END clocks a request flop with nothing else switching. The pacer's threshold stage and both of its edges now get fine ticks, and the end of its ramp coarse ones |
| 45 ns of fine ticks after each pacer edge (dvfs at tt, 101 us with some 50 paced comparisons) | still running after 28 CPU minutes, stopped by hand. With 5 ns after each pacer edge, since only a few gates follow them, it was again still running after 28 CPU minutes and stopped, so the cost sits elsewhere in the DVS window |
| droop at tt, after the pacer windows | stopped at 129.37 us, 4.9 us after the 5 mA step, as the detector's gain stage pulled its output up with nothing ticking. The gain stage (node p) now gets coarse ticks once it falls 50 mV below VDDL and fine ones below 0.7 VDDL |
| reltol 1e-3 in place of 1e-4 (load300 at tt) | stopped at 20.19 us inside the wake burst, at a level shifter node; reltol stays 1e-4 |
| tmax 49 ns and 91 ns in place of 70 ns (load300 at tt, VREF 0.8 V) | both passed every event, 760 s and 708 s of analysis; efficiency 89.36 and 89.37%, regulation 0.172% in both |
| rail start at ss_cold (load300, dvfs, droop) | the operating point fell back to gmin stepping and dropped the .ic on VOUT, so the rail started at 0 V and load300 woke through some hundred half pulses (over 80 CPU minutes). A bench-side source now holds VOUT for the first microsecond and lets go (a 2 us load300 run at ss_cold starts at 0.7917 V with VREF 0.8 V); no finished converter run has used it yet. Written as v(vout) - {vref - 8m}, the hold settled 8 mV above VREF, so the brace expression is written as a sum |
| wake at ss_cold | stopped at 5.30 us, during the VDDL ramp with PD high, where PD and the level shifters' supply-loss reset cross their thresholds. VDDL between 0.4 and 0.8 V now gets coarse ticks |
| where the DVS window's cost sits (dvfs at tt, 300 uA, 101 us, scratch run of 2026-12-22 with a progress log) | 2,020 s of analysis: 334 s to the step at 50 us, 433 s for the step's pulses to 55 us, about 1,250 s for the rest of the 50 us hold. In the hold each paced comparison, every 0.72 us, takes about 900 steps, mostly coarse ticks while the pacer's first stage falls, and the detector's gain stage, recovering from 0 V to VDDL over 2.5 us after the step, held fine ticks for about 1 us. Switching edges take steps of about 5 ps from the truncation error, some 200 to 270 steps an edge, whatever the governor does. The hold is now the step plus 35 us (40 us; the step settled in 4.37 us) |
| an XSPICE square oscillator, which sets temporary breakpoints that do not cut the next step to a tenth, in place of d_osc (dvfs and load300 at tt) | fine stretches took 2 steps a nanosecond instead of about 8, but the runs took only 10 to 20% fewer steps, since the switching edges dominate; both stopped with a step of 8.75e-20 s (load300 at 19.82 us, dvfs at 52.52 us), where the oscillator's next breakpoint landed a rounding error past the current time. Not kept |
| tmax 49 and 91 ns in place of 70 ns for the other benches at tt (scratch runs of 2026-12-22, with the zero-current comparator before its half-pulse repair) | every run finished: idle 66.58 and 66.28 nA, powerdown 3.177 nA in both, wake 15.74 and 15.75 us, droop 51.76 and 51.75 mV, dvfs at 300 uA settle_us 4.37 in both |
| trtol 7 with the XSPICE governor (`option xtrtol=7`, in place of the trtol of 1 that ngspice sets when A devices are present; load300 at tt and dvfs at ss_cold with 300 uA, scratch runs of 2026-12-23) | both stopped with a step of 8.75e-20 s, load300 at 21.00 us at a level-shifter node and dvfs at 33.68 us in the wake after BIAS_OK. Not kept |
| tmax 49 and 91 ns with the repaired zero-current comparator (idle, powerdown, wake, droop and dvfs at 300 uA, at tt; scratch runs of 2026-12-23) | idle 66.58 and 66.28 nA, wake 15.69 and 15.70 us, droop 51.21 and 51.20 mV, dvfs settle 4.30 us in both. powerdown passed at 49 ns (3.177 nA) and stopped at 91 ns at 34.0035 us with a step of 1.1e-19 s, inside the 10 ns arming edge of the bench's own PD trigger, which switches a buffer and the D input of its flop and had no governor window |
| windows over the benches' own trigger edges: powerdown's arming edge at 34 us and its trigger's reset release at 1 us, droop's reset release at 1 us | powerdown at tt passed at tmax 49, 70 and 91 ns, 3.177 nA in all three with PD at 37.25 us; droop at tt gave 51.21, 51.21 and 51.20 mV |
| the dvfs load switched on at READY, as in load300 (below) | dvfs at 300 uA and tt passed at tmax 49, 70 and 91 ns, settle 4.36 us in all three, 1,643 to 1,662 s of analysis with seven runs sharing the machine; at ss_cold and tmax 70 ns, 6.33 us in 2,105 s. In the clean-clone CI run of 13eab87 all six dvfs runs finished, ss_cold at 300 uA in 2,494 s, but the 10 uA runs at tt and ss_cold now overshot (below). dvfs at 10 uA and tt also finished at tmax 49 and 91 ns (1,629 and 1,607 s), with the same miss, settle_us 40 in both |
| tmax 49 and 91 ns for load300 with the repaired comparator and the load enable that waits for the SoC supply (tt, VREF 0.8 V, scratch runs of 2026-12-23) | both passed, 707 and 691 s of analysis; efficiency 89.41 and 89.42%, regulation 0.092% in both |

**Late zero-current trip in wake pulled VOUT down.** In the load300 run at VREF 1.0 V that passed the reset release, the half pulses of wake peak at about 20 mA and the low side should end after about 95 ns. The zero-current comparator's 60 ns blank plus its response ended the low side after 137 ns, so the inductor current reversed by about 9 mA every cycle, LX flew to 2.46 V through the high side's body diode, and VOUT fell from 0.99 V to 0.95 V in 2 us before the run stopped. A 15 ns blank (10 um MIM) let the first low-side phase end after 23 ns, before the comparator had settled, so the blank is now about 30 ns (14 um MIM). With it the block bench trips at 2.80 mA (tt), -0.07 mA (ss_cold) and 5.48 mA (ff_hot). The comparator's response of about 40 ns is still slow for half pulses, and no whole-circuit run has yet checked the 30 ns blank.

**The pulse path fired on runt edge pulses.** The first apg took its start requests from edge detectors built from delay gates, about 0.3 ns wide, and the simulator stepped over them. Requests are now SR latches held until the comparison starts, so no request is narrower than a gate's own transition.

**Wake and READY lasted two to three CLK32K periods.** The wake hold came from the mode controller, which leaves wake only after its synchroniser has seen a decision that fired no pulse. The comparator ran every Ton for up to 60 us. Wake is now a latch in the pulse path, set by the reset and cleared by the first decision that fires no pulse. READY and the half on-time follow that latch directly, and the controller's MODE leaves wake with it.

**VOUT discharged into VIN at power-up.** With VIN ramped from zero and VOUT preset, the high-side PMOS's drain junction carried VOUT down to 0.37 V in 20 us. The benches keep VIN up and ramp only VDDL, as the SoC does.

**The controller never reset in co-simulation.** d_cosim passes an input to Icarus only when it changes, so a reset held low from time zero never reached the flops, and the state stayed unknown. The co-simulation wrapper adds a start-up reset pulse, and the code pins settle 20 ns after time zero so that their levels arrive as events.

**The operating point did not converge with all supplies up.** Gmin and source stepping both failed on the full circuit. The benches start from VDDL at zero with PD low and ramp it in 10 us, which also exercises the reset at wake.

## Reference and detector

- Long-L core NMOS are nearly native (5 to 35 mV of VGS at 3 nA) and leak up to 7 nA/um at ff_hot. The mirror units are W/L 0.0375, switches and logic stay at minimum length, and power-down switches sit in series with the core resistor and the detector tail.
- A 1 uA start-up kick overcharged the resistor's capacitance and took 25 us to recover. The kick is 0.2 uA and stops once the PMOS mirror lifts its sense node.
- A start-up detector ratioed against NB latched with the kick on. The sense node is pulled up by the PB mirror and down only by leakage.
- At ss_cold, picoamp mirror currents lifted the sense node during the supply ramp and the kick never fired. A 50 fF capacitor holds the node.
- The positive-feedback loop gain peaked at 0.82 near 100 kHz, where the resistor's capacitance bypasses the degeneration. 0.3 pF on NB brings the peak to 0.35.
- BIAS_OK counted during the start-up overshoot and rose early. Its timer is held reset until the kick has ended. The ff_hot ramp case is still marginal (BIAS_OK at 9.9 us, current within 10% at 10.2 us).
- Current-injection trim pulled the reference-side load to VDDL when idle and cost 1.7 us, with steps up to 3.6 mV. Each trim bit now moves load fingers from one side to the other, about 2 mV a step.
- Cross-coupled loads with finger steering tripled the second-stage current with code. The cross-coupling was removed and the second-stage mirrors have 12 fingers.
- A long output NMOS was native at ff_hot, so the guard band fell to 7 mV and DET glitched at wake. The device is L = 0.2 um and a short timer holds DET low after PD falls.

## Comparator, one-shot and zero-current comparator

- Kickback from a fast tail moved VREF (1 kohm, 10 pF) by 6 mV and the SR latch loaded the outputs unequally, giving 7 mV of offset. A weak tail and inverters in front of a NOR latch bring it to 0.3 mV.
- A larger regeneration latch dropped both outputs to 0.5 V before deciding, and CMP and DONE glitched. The latch went back to 2/1 um devices and the offset is taken from a wider, shorter input pair.
- The tail node recharges the input pair's channel every clock, and a 12 um2 pair cost 8.3 nA at 32 kHz. The pair is 6 um2.
- An RC on rsil and MIM alone cannot hold 15% on-time accuracy, because rsil and the MIM move together over corners and rsil drifts 3100 ppm/K. The charging resistor is rppd and the threshold divider mixes rsil and rhigh over rppd so that the drifts cancel.
- A 5 to 8.5 ns comparator delay put code 4 at +16%. Double bias, smaller devices and a base capacitor of a third of a unit absorb the fixed delay.
- A 60 um sampling switch against a 6 um clamp let the zero-current comparator's input reach -0.68 V while the low-side gate rose with LX still at -0.7 V. A 20 um switch, a 40 um clamp and a delayed clamp release keep it within -75 mV.
- A PMOS current injected to cancel M1's current went the wrong way, and with a 2 kohm series resistor it tripped at 30 mA. Both were removed and M1's current through the switch is part of the designed offset.
- With M1's drain near 0.23 V the second stage tripped above balance, adding 1.5 mV of offset. The second-stage device now matches M2's current density.

- At ff_hot an off sg13_lv_nmos leaks about 1.1 nA/um at L = 0.13 um and 7.7 nA/um at L = 0.5 um, an off sg13_lv_pmos 2.5 nA/um at L = 0.13 um, an on sg13_lv_nmos about 4.4 nA/um2 through its gate, and an off sg13_hv_nmos 0.005 nA/um. The one-shot (70.6 nA) and the zcd (29.4 nA) idled far above their 10 nA share. Their idle-off switches, footers and holds are now sg13_hv_nmos on VDDL, a thick-oxide gating device where no speed is needed, and the one-shot's ramp reset is pulsed for about 10 ns after RUN falls instead of held on. Both now idle at 3.4 and 5.2 nA at ff_hot (leakage bench).
- A 100 um thick-oxide ramp reset added 4.7 ns of junction delay (code 4 at +10%) and left 34 to 38 mV on the ramp at ss_cold. The reset is an sg13_lv device pulsed briefly, with a 1 um thick-oxide hold.
- Thick-oxide bottom-plate switches of 1 um a unit made the retrigger 5% short at ss_cold, and 4 um a unit loaded the ramp with the junctions of unselected bits (code 4 at +19%). They are 2 um a unit with a smaller base capacitor.
- The zcd's o2 hold, gated by the enable, released too early and o2 reached -0.107 V. It is gated from the clamp node, and kk now sits at VDDL while idle, so lv_max_v is 1.408 V at ff_hot (make zcd-lv).
- The zcd trip moves about 2 mA for 0.1 um of xp2's length. At 8.6 um ff_hot tripped at 5.48 mA, at 8.4 um ss_cold never tripped inside the window, and 8.5 um gives 1.06 (tt), -1.55 (ss_cold) and 3.40 mA (ff_hot).
- At ss_cold with VREF 1.0 V the wake burst never ended. Each half pulse (191 ns high side, 12.6 to 20 mA peak) left the low side on for 113 to 135 ns, about 60 ns past the zero crossing, so the inductor current reversed to -9, -12.8, -14.8 and -16 mA and every pulse took charge out of the output (load300, scratch run to 34.6 us). The gate kick of the comparator ran until the end of the blank and left g about 0.1 V high at ss_cold, and m2 needed some 60 ns to pull it back, which the long low-side phase of the block bench hid. The kick now ends at the clamp release (xk on rlin), xbd is 4/4 um instead of 2 x 8/8 um so that pb settles within a half pulse, and xp2 is 8.55 um. zcd_block gained a half-pulse case (12.6 mA, 0.213 mA/ns): it trips 1.16 mA late at ss_cold (12.91 mA before), 1.26 mA early at tt and 2.68 mA early at ff_hot, and the long phase trips at -0.61, 1.91 and 4.40 mA. A 20 mA half pulse at ff_hot, from a scratch copy of the bench, trips 7.35 mA early, which only leaves the rest of the current to the low side's body diode. With the change, load300 at ss_cold finished at VREF 0.6, 0.8 and 1.0 V (87.52, 89.92 and 91.88 %, regulation 0.175, 0.087 and 0.057 %), and at tt (VREF 0.8 and 1.0 V) and ff_hot (VREF 1.0 V) gave 89.42, 91.03 and 88.16 % (scratch runs of 2026-12-22, schematic).

## Power stage

- Junction areas given in square metres as plain numbers were 10^6 too large and showed 35 pA/um2 of leakage. They are given in p (um2), and the leakage turned out to be set by the junction perimeter.
- A single 0.3/10 um reset PMOS in the level shifter drew up to 260 nA while IN was high at VIN 2.5 V. Three in series bring it to 57 to 87 nA, during the on-time only.
- A reset strong enough to beat the set NMOS with IN at 0.6 V would need microamps in the on state. It is weak, so the pulse-path clamps must hold IN low while VDDL is low.
- A weak sense PMOS gave 5.4 ns of dead time at ss_cold. A 1:8 skew with a 1/0.45 um PMOS gives 3.6 ns.
- An rppd RC meant to flatten the dead time over corners added more at ss than at ff. It was removed and the tapers upsized.
- The stage bench's .ic on the output capacitor was lost when the operating point fell back to gmin stepping, so the peak current read 75 mA. The capacitors start charged with ic= and uic.
- The level shifter's reset stack fights the set pull-down while IN is high, and it is kept. Its PMOS see VIN minus VDDL, which is 0.9 V at VIN 1.5 V with VDDL at 0.6 V, where the reset must pull OUT low, and 1.42 V at VIN 2.5 V with VDDL at 1.08 V, where it should be off, so no gate on VDDL can tell the two apart. A detector referred to VSS would need a standing pull-up in the VIN domain, which costs more than the fight. The fight only lasts while the switch is on. A pulse of the code table's peak current Ipk carries Ipk x (Ton + Tlow) / 2, with Tlow the low-side phase, so at a 10 uA load the two shifters are on for 2 x 10 uA / Ipk of the time, 5.7e-4 at VIN 1.5 V (35 mA), 4.8e-4 at 1.8 V (41.6 mA) and 3.5e-4 at 2.5 V (57 mA). Figures from `signoff sim signoff/huaca_rail.toml lvshift_block` and `signoff sim bench/crossings.toml lvshift_block` at each corner, 2026-12-23, schematic, with the averages for both shifters at 10 uA computed from them:

| corner | VIN, V | rise_ns | fall_ns | ivin_high_na | ivin_low_na | reset_us | out_vddl_low_v | average with IN high, nA | average with IN low, nA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 1.18 | 0.51 | 0.310 | 0.0004 | 1.18 | 0.000 | 0.0001 | 0.0007 |
| ss_cold | 1.5 | 1.96 | 0.83 | 0.055 | 0.054 | 0.70 | 0.000 | 0.0000 | 0.107 |
| ff_hot | 2.5 | 0.73 | 0.35 | 56.9 | 0.046 | 1.16 | 0.000 | 0.020 | 0.092 |
| ss_hot_hivin | 2.5 | 1.15 | 0.83 | 77.5 | 0.002 | 0.15 | 0.000 | 0.027 | 0.005 |
| ff_hot_lowvin | 1.5 | 1.55 | 0.60 | 0.102 | 0.031 | 1.38 | 0.000 | 0.0001 | 0.061 |
| ss_fastrc | 1.5 | 1.96 | 0.83 | 0.055 | 0.054 | 0.70 | 0.000 | 0.0000 | 0.107 |
| ff_slowrc | 2.5 | 0.73 | 0.35 | 56.9 | 0.046 | 1.16 | 0.000 | 0.020 | 0.092 |

  The fight adds at most 0.027 nA to the quiescent current, less than the shifters draw with IN low. The bench drives IN through a cell on VDDL into the low-side driver, whose input is the larger of the two drivers'. reset_us runs from VDDL falling through 0.6 V to OUT at half VIN, with OUT high before and IN pulled low once VDDL is at 0.5 V, and out_vddl_low_v is OUT 15 us later. Without the stack OUT stayed at 2.5 V at ff_slowrc (scratch run of the same deck, 2026-12-23, schematic).

## Pulse path and controller

- The port WAKE and an internal net wake of the pulse path were one node, because SPICE ignores case, so a buffer drove its own input. At ff_hot READY rose before any decision and wake pulses took the full code. The internal nets are wakelatch and wakelatchn.
- The pacer gates END with RUN, so RUN falling on END itself left an END of about 0.1 ns that the request flop missed, and RUN and END then rang every 27 ns. A latch now holds RUN until the flop has taken END and lets it rise again only once END is low. RUN is then low for one comparison only, 5.5 to 7.5 ns (apg_block), and the period that follows is 1 to 1.6% short because the pacer's ramp is not fully reset.
- The wake latch clears on the same decision that starts the pacer when the arm latch is held, which cut the pacer start short. A latch (armed) now holds the arm state from the start of a comparison to the end of its decision.
- The pacer's threshold stage tripped where the ramp came within about one PMOS threshold of VDDL, so its period followed the process as well as the RC, 0.727 us at tt, 0.54 us at ss_fastrc and 1.02 us at ff_slowrc (pacer_block, schematic), a spread of 1.88. Its first stage also fell from VDDL over 110 to 480 ns of every period, all of it under the step governor's coarse ticks. The stage now trips where the ramp stands one NMOS threshold above lift, a node held one NMOS threshold below VDDL by a follower and pulled down by a starved device on the ramp, so the two thresholds cancel and the trip stays near 0.78 VDDL. The spread left is that of the rppd and the MIM, 1.43. The ramp is 3.9 mm of rppd (2.0 Mohm at tt, whose own 0.37 pF to the substrate is part of the timing) on a 12 x 12 um MIM. The second inverter trips about 0.4 V below VDDL, and a pull-down driven by above then takes below the rest of the way. Figures from `signoff sim signoff/huaca_rail.toml pacer_block` and `signoff sim bench/crossings.toml pacer_block` at each corner, 2026-12-23, schematic:

| corner | delay_us | delay2_us | i_run_ua | i_off_na | coarse_ns | fine_ns |
|---|---|---|---|---|---|---|
| tt | 1.402 | 1.396 | 0.645 | 0.081 | 165 | 12.5 |
| ss_cold | 1.713 | 1.702 | 0.482 | 0.016 | 251 | 20.3 |
| ff_hot | 1.243 | 1.244 | 0.824 | 1.483 | 133 | 10.3 |
| ss_hot_hivin | 1.651 | 1.639 | 0.466 | 0.040 | 254 | 24.2 |
| ff_hot_lowvin | 1.202 | 1.195 | 0.643 | 1.175 | 137 | 15.2 |
| ss_fastrc | 1.303 | 1.293 | 0.570 | 0.016 | 195 | 16.9 |
| ff_slowrc | 1.658 | 1.650 | 0.713 | 1.483 | 168 | 14.0 |

  coarse_ns runs from below falling 20 mV under VDDL to above passing 20 mV, fine_ns from there to END, which are the stretches the governor ticks at 5 ns and 0.5 ns. Over 20 mismatch samples the period (delay2_us) spans 1.321 to 1.438 us at tt, 1.589 to 1.770 us at ss_cold and 1.126 to 1.236 us at ff_hot_lowvin (`--samples 20`). A scratch deck with the pacer alone, its run cut by a 6 ns pulse at each end, and a copy of the governor's pacer windows (tmax 70 ns) took 418, 400 and 448 steps a microsecond at tt, ss_cold and ff_hot, against 681, 586 and 950 for the previous pacer.
- The first version of the new stage was a Schmitt trigger, with the follower's gate on below. It snapped 40 to 100 ns after below left VDDL, less than the governor's 70 ns steps needed to notice, and dvfs at tt with 300 uA stopped with timestep too small at 21.42 us, inside the snap of the pacer started by the last decision of wake. 20 fF on below moved the stop to 57.86 us at tt and 51.07 us at ff_hot, again inside a snap. A helper inverter whose feedback snapped below about 0.4 V under VDDL, under coarse ticks, stopped dvfs at tt at 21.54 us with steps of 1.4 ns (scratch runs of 2026-12-23, schematic). The follower's gate is now on VDDL, so the first stage has no hysteresis, and the only positive feedback is driven by above, which the governor ticks at 0.5 ns once it passes 20 mV. With it, dvfs with 300 uA finished at tt (settle 5.05 us, 1,213 s of analysis), ss_cold (6.29 us, 1,850 s) and ff_hot (3.87 us, 977 s), against 4.36, 6.33 and 3.34 us with the previous pacer, because a paced comparison now comes every 1.4 us instead of 0.73 us. At tt with 10 uA it finished in 1,030 s with the known miss, the rail at 0.8174 V and settle_us 40 (`signoff sim signoff/huaca_rail.toml dvfs --corner CORNER --at iload=LOAD`, 2026-12-23, schematic, with other runs sharing the machine). The leakage bench gives a pacer idle current of 0.079 (tt), 0.0097 (ss_cold) and 1.483 nA (ff_hot), against 0.09, 0.01 and 1.51 nA before (`signoff sim signoff/huaca_rail.toml leakage`, 2026-12-23, schematic).
- Latches left set by a power-down reached HSON and LSON at wake. apg_wake_forced holds the end-of-pulse request latch, the clock request flop and the run, low-side and pace latches set and the wake latch clear while PD is high, which leaves the switched rail at 0.25 V (tt), releases PD with BIAS_OK low and raises BIAS_OK 2 us later. The output clamps let go as PD fell, while the reset of the pulse latches (pulsereset) rises with the switched rail and took about 0.8 ns to clear them, so HSON reached 1.07 V, LSON 1.06 V and PACERUN 1.12 V (wake_state_faults 2, apg_wake_forced at tt, schematic, 2026-12-23). The clamps on CMPCLK, HSON, LSON, OSRUN, ZCDEN and PACERUN now stay on from PD falling until BIAS_OK rises (pulsehold, on VDDL), and are 2 um wide (1 um on ZCDEN and PACERUN) so that they hold an output whose buffer still drives it. HSON then peaks at 0.080 V (tt), 0.071 V (ss_cold) and 0.060 V (ff_hot), and LSON at 0.079, 0.071 and 0.050 V, under the 0.1 VDDL that the bench counts as a runt, and the path reaches wake with READY low and the half code and starts its wake comparison 0.92, 1.49 and 0.63 ns after BIAS_OK. wake_state_faults is 0 at these corners and at the four crossing corners (schematic, 2026-12-23). apg_block at tt did not move (READY 0.472 ns after the decision against 0.470 ns, pacer periods within 0.02 ns).
- CLK32K edges that came just after the path went idle were dropped. The clock request flop sampled the idle level on the CLK32K edge, so its setup time put the decision 156 ps after idle crossed VDDL/2 (bisection in apg_clock_phase at tt, schematic, 2026-12-23), and an edge at that point could leave the flop metastable with its output driving the comparison start directly. A mutual-exclusion latch of two NAND2 cells now orders the edge against the idle level, and the request flop takes the latch's grant on the edge delayed by three dlygate4sd3 cells, about 1.2 ns at tt, so that a near tie has resolved before a comparison can start. Clock-paced comparisons start that much later. With idle still from the NOR4 the latch decided 38 ps after idle's mid-swing, because of the NOR4's slow rise, so idle is now a NOR2_2 of two OR2 cells. apg_clock_phase (27 edges across a burst, 10 within 50 ps of idle's rise, 3 later, 3 bisection steps) then counts no fault and no runt at the three corners and at four crossing corners, and the tie lies 8.8 ps (tt), 13.0 ps (ss_cold) and 4.4 ps (ff_hot) after idle's mid-swing, inside the bench's 20 ps band (schematic, 2026-12-23).

## Clean-clone CI run of 756c098 (2026-12-22, schematic)

- load300 at ss_cold, VREF 0.8 V: "timestep too small" at 5.93 us, while VDDL ramps through 0.64 V with PD low, where the governor gives only 5 ns ticks. VREF 1.0 V did not finish within its limit; VREF 0.6 V gave 87.42 % and 0.229 %. Cause of the stop not yet found; efficiency_300u and regulation stay pending. ff_hot gave 83.91 / 86.39 / 88.17 % and 0.717 / 0.198 / 0.111 % at VREF 0.6 / 0.8 / 1.0 V. The stop did not recur once the bench's load waited for the SoC supply (below); VREF 1.0 V ran into the late zero-current trip described under the comparators.
- droop at tt sample 5: the phase flop saw no low-side turn-off with READY and PFM within 330 us, so the step never came and the bench failed, as it is written to. The wake of that sample ended with VOUT at 0.8117 V, 11.7 mV above VREF, while its first PFM decision to fire came at 0.796 V, so at 10 uA on 470 nF the rail took 740 us to come down to it. The run now lasts up to 800 us: sample 5 stepped at 765.4 us and gave 58.49 mV of droop, and the five samples 39.26 to 58.49 mV, guard band 24.53 to 25.75 mV (signoff sim droop at tt with five samples, 2026-12-22, schematic). Why the wake of that sample stops about 12 mV higher than its PFM decisions trip is not known; it costs 640 us of simulated idle, about 270 s of analysis. With the comparator's half-pulse repair the same sample stepped at 32.96 us in the clean-clone CI run of d44fd7a (58.75 mV), so its long wait came with the late zero-current trip; the 800 us run length stays for other samples.
- load300 bench defect, found reading the ss_cold operating point: the load's enable compared READY with half of the SoC supply, which is 0 V at power-up, so the 300 uA load was on from the start until the supply ramped, and the rail ran down from its held start value during the VDDL ramp. The enable now also waits for the SoC supply to pass half of VDDL. With it, load300 at ss_cold, VREF 0.8 V, finished: 89.80 %, 0.033 %, 467 s of analysis (signoff sim at ss_cold, 2026-12-22); at tt, VREF 0.8 V, the figures did not move (89.37 %, 0.164 %, 472 s).
- dvfs: every run at every corner reached its 20-minute limit. Scratch runs of the deck with the hold cut to 40 us, 300 uA, finished in 2,091 s (ss_cold), 1,740 s (ff_hot) and, with the 50 us hold, 2,020 s (tt), with the machine shared by up to 13 runs; settle_us 5.01, 3.34 and 4.37. The bench's limit is now 50 minutes.

## Scratch runs of 2026-12-22 (schematic)

- dvfs at 10 uA, with the comparator before its half-pulse repair: at tt the rail rose through 0.7126, 0.7576 and 0.7999 V at 52, 53 and 54 us and a last full pulse took it to 0.8163 V; at ff_hot (VIN 2.5 V, about 32 mV a full pulse) to 0.8243 V. A 10 uA load brings the rail down 10 mV in some 300 us, so settle_us was the whole 40 us hold at both corners, against 25 us; ss_cold settled in 4.86 us. With the repaired comparator the clean-clone CI run of d44fd7a settled five of the six dvfs runs in 3.42 to 5.91 us, the 10 uA runs among them, so the overshoot seemed to come with the late zero-current trip; the CI run of 13eab87 (below) showed that it returns with the repaired comparator when the rail stands elsewhere at the step. The sixth, ss_cold at 300 uA, did not finish within 50 minutes, where the same deck with the old comparator had taken 2,091 s; the cause, found on 2026-12-23, is below. A scratch run of the CI deck with a progress log (alone on one core, the machine otherwise idle) spent about 110 s in the operating point, reached BIAS_OK and the wake at 30 to 35 us in 427 s, the step at 50 us after 568 s of transient, and then advanced about 1 us every 150 to 200 s through 57.9 us, where it was read at 1,684 s; at that pace the 40 us hold alone would take well over an hour. A trace of 2026-12-23 (below) showed that most of this stretch was the step's pulses, and that the hold runs at about 30 s a microsecond.
- The leakage bench had fallen behind the pulse path's pins (no pacer, a READY input that no longer exists) and stopped before simulating. With the pacer added and the pins mended it stopped at ss_cold at 0.98 us with "timestep too small", with tmax 14, 26 and 100 ns, while the supplies ramped through about 0.5 V; it passed at 20 ns only. Breakpoints every 0.5 ns from 0.4 to 1.6 us carried it at tmax 70, 100 and 140 ns (control 21.17, 21.17 and 21.16 nA). make leakage now gives a control current of 39.6 (tt), 21.2 (ss_cold) and 320.3 nA (ff_hot), the pacer 0.09, 0.01 and 1.51 nA.

## Scratch runs of 2026-12-23 (schematic)

- dvfs at ss_cold with 300 uA, traced to 62 us with the repaired comparator (1,862 s of analysis, with seven other runs sharing the machine): 113 s in the operating point, where gmin and source stepping fail and ngspice falls back to its transient operating point; 108 s in the VDDL ramp; 425 s from 30 to 35 us for BIAS_OK at 33.1 us and a wake of four half pulses; 830 s for the eleven full pulses of the step from 50 to 55 us, some 3,200 steps and 75 s a pulse, of which about half fall in the 45 ns after each switch command and most of the rest while the one-shot ramp is within 60 mV of its threshold and while LX is above -3 mV; then about 30 s a microsecond through the hold, some 800 steps a paced comparison. The slow stretch read in the progress log of 2026-12-22 was the step's pulses, not the hold, so the whole run needs some 2,700 s on a full machine, and the clean-clone CI run of d44fd7a, which started it 21 minutes in with the machine full, stopped it at its 50-minute limit.
- In that trace the dvfs deck's load was on from time zero, so the rail ran from its held 0.594 V down to 0.573 V before BIAS_OK, and wake needed four half pulses to bring it to 0.606 V. The load now waits for the SoC supply and READY, as in load300, so wake starts from the held value. With it the same run at ss_cold finished in 2,105 s with seven runs sharing the machine, settle 6.33 us. Listing dvfs first in the sign-off configuration did not make signoff start its runs first (clean-clone CI run of 13eab87, which started droop, idle, load300 and powerdown first), so that order was dropped.
- dvfs at 10 uA missed in the clean-clone CI run of 13eab87, the first with the load switched on at READY. At tt the step's full pulses raised the rail about 25 mV every 0.5 us (0.7683, 0.7924 V at 54.0 and 54.5 us), and the last, after 0.7924 V at 54.5 us, took it to 0.8148 V at 55 us and then 0.8174 V, 17.4 mV above VREF; a 10 uA load brings it down 0.7 mV in the 40 us hold, so settle_us printed the whole hold. At ss_cold the rail peaked at 0.8108 V and came within 10 mV after 37.04 us. The 300 uA runs settled in 4.36 (tt), 6.33 (ss_cold) and 3.34 us (ff_hot), and ff_hot at 10 uA in 3.42 us. While DVS is high the full code follows the detector, whose delay (0.83 us at tt, ctdet_block) spans more than one full pulse, so nothing stops a full pulse fired within 25 mV of VREF; where the last one lands depends on where the rail stands when the step comes, and the CI run of d44fd7a, whose load was on from time zero, had settled the same two runs in 3.61 and 4.79 us. dvfs_settle is pending with these figures; a repair has to end the full code before the rail comes within one full pulse of VREF, whatever the detector's delay.

## The DVS band, the benches' start and the droop trim (schematic, 2026-12-23)

- The full code followed the detector while DVS was high, so a full pulse fired within one full pulse of VREF could overshoot by 17 mV (above). Each pulse is now chosen inside the comparison it follows. Two strong-arm comparators (sa_band) are clocked with the main one while DVS is high, each with a designed offset from a wider VOUT-side pair (75 and 33 fingers against 28 on VREF): below the full threshold the pulse takes TON, below the half threshold TON / 2, and nearer VREF TON / 4. The comparison ends, and the pulse starts, only once both have decided, so the code is settled before the one-shot runs. At tt with 10 uA the step took 7 full, 4 half and 6 quarter pulses (0.601 to 0.776 V, then about 5 mV and 1 mV a pulse) and settled in 4.85 us; at ss with 70 C and VIN 2.5 V, 4 full and 3 fine pulses, 2.70 us, the rail peaking 4.9 mV above VREF (scratch runs, signoff sim dvfs --at iload=10u, with the pacer of 0.73 us).
- A fine code of three eighths of TON, tried first, gave 2.5 to 3 mV pulses at tt but 5.8 mV at VIN 2.5 V (ss, 70 C, same runs), which left the main comparator 4.2 mV of the 10 mV band where its mismatch needs 4.6 mV. The quarter code gives about 1 mV at tt and an estimated 4.5 mV at VIN 2.5 V and VREF 0.6 V, the largest full pulse of the table, so the band budget for the comparator's offset is 5 mV at 3 sigma; it costs more fine pulses at low VIN (10 at tt, 2,066 s of analysis for the dvfs run with the 1.4 us pacer).
- The main comparator's pair went from 24/0.25 um to 24/1 um, which took the offset sigma from 2.7 mV to 1.35 mV (30 samples at tt, mean and 3 sigma -4.11 to +4.00 mV, sa_offset). A small MIM from the clock to VREF cancels the charge the longer pair draws from the pin at each clock edge. The quiescent current rose from 68.1 to 71.9 nA with the larger pair and the controller's code selection (idle at tt).
- Converter runs paid about 180 s at tt before their window (operating point, VDDL ramp, BIAS_OK and a wake of two half pulses). They now start with VDDL and the SoC supply up and PD high, release PD at 0.2 us, and hold the rail 1 to 2 mV above VREF, so wake ends with one comparison that fires no pulse; the start costs about 70 s at tt (load300, 438 s of analysis before and 371 s after, the same efficiency within 0.01 points). With PD high the operating point converged by gmin or source stepping at tt and ff_hot and fell back to a transient operating point at ss_cold, where the logic is unpowered and clamped, and every later state check passed.
- The droop bench trimmed a detector-only deck and stepped the converter, another mismatch draw. It now searches the trim in its own converter deck (alterparam and reset keep the sample's draw), forcing the rail through the threshold at 1 mV/us with the clock stopped, at 27 C and 1.2 V, then measures the same code at the corner and steps the load. With the rail force present at the operating point, source stepping failed at tt; the force now takes over from the start hold at 1 us. At tt the search took codes 7 (26.39 mV) and 6 (24.45 mV), the same code and guard band as the detector-only deck gave, and the step run gave 51.50 mV of droop.
- Where a droop run spends its time (tt): each of the six pulses after the step about 4,000 accepted steps, and the detector's gain stage recovering through 0.2 to 0.7 VDDL under fine ticks about 9,000 steps with nothing switching. Narrowing that window to 0.4 to 0.65 VDDL and the switch-command windows from 45 to 30 ns cut the step run from 592 to 532 s with the same droop (51.50 and 51.49 mV). Not kept: it changes the governor, and the 10% does not pay for checking it at three step settings and every corner.

## Droop, apg_block and the converter runs' cost (schematic, 2026-12-23, second set of scratch runs)

- The droop deck trims, evaluates and steps one part in one ngspice process, with `alterparam` and `reset` between the runs. The co-simulated controller cannot run twice in a process: from the second run on, libvvp printed "This VVP simulation has already run and can not be reused", d_cosim saw 0 of its 14 inputs and 8 outputs, and the controller was dead for the corner run and the step run. At ss_cold the step run then waited in a futex with 3.8 CPU minutes used over 38 minutes, stopped by hand. The trim and corner runs stop the clock and force the rail, so bench/mc_cosim.sp now holds a stand-in of the controller's code path (mc_held = 1, smooth switches that give CODE = TON, TON / 2 in wake, and the band codes with DVS high, and MODE at pfm once WAKE falls) behind an `.if` in the subcircuit, which `reset` re-evaluates, and only the step run loads the co-simulation. A small deck confirmed that the co-simulation runs after a reset if no analysis ran it before. The stand-in has no device with a mismatch draw, so the transistors keep the instance order of the step run; the corner run gave the trim run's guard band to the last digit at tt (24.4541 mV in both).
- With the controller alive the droop deck's operating point failed at ss_cold (gmin and source stepping and the transient operating point), as it did from a fresh load of the step-run deck, while the same deck with the 10 uA load switched on at READY converged by dynamic gmin stepping. The load now waits for the SoC supply and READY, as in load300 and dvfs. After the trim runs the corner run's transient operating point still failed at ss_cold with the stand-in (trim runs of 2 us in a scratch copy), and passed with a DC operating point first, whose solution starts the transient's; with it the corner run gave 24.10 mV at ss_cold, 24.45 mV at tt. The step run cannot take the same cure: a DC operating point before it is a second analysis, which started the co-simulation again and left the controller dead (runs at tt, ss_cold and ff_hot at tmax 70 ns and at tt and ss_cold at 49 and 91 ns), so the step run starts from its own transient operating point. A global rshunt of 1e12 ohm also let the corner run's operating point converge in a scratch copy; it was not kept, since it loads every node.
- apg_block's band pulses: the bench raised DET and the band inputs at 7.5 us and expected the far, mid and near pulses within fixed windows of 200 and 100 ns, but with DVS held the first comparison after 7.5 us comes at the pacer's end, up to one period later, and at the four crossing corners no pulse fell inside the windows (tpf, tph and tpq found nothing). The bench now counts pulses on HSON with three flops from 7.5 us: far holds until the first pulse, mid until the second, and the rail reads below the target until the third. Power-down moved from 8.3 to 10.8 us and the run to 11.1 us.
- Cost of dvfs with the band comparators (signoff sim dvfs --at iload=300u, up to 14 runs sharing the 8 cores): at tt the step took 26 pulses, 6 full and 20 fine, and the hold 16 more, one a paced comparison, since a quarter pulse of about 1 mV at VIN 1.8 V barely outruns the 0.9 mV that 300 uA drains in a 1.4 us pacer period; 3,855 s of analysis, settle 5.66 us, fine_mv 5.10, itrack_ua 10.8, idvs_ua 1,271. At ff_hot (VIN 2.5 V) 9 step pulses, 13 hold pulses, 2,360 s, settle 4.00 us, fine_mv 8.41. Both ss_cold runs (10 and 300 uA) had not finished after 80 minutes, and make dvfs-heavy and make bursts had not finished after 90. The attempts at the converter benches' cost, all recorded above: the start with the supplies ramped and PD high (438 to 371 s for load300 at tt, kept), an XSPICE square oscillator in place of d_osc (10 to 20% fewer steps, stopped with a step of 8.75e-20 s, not kept), narrower governor windows for the detector's recovery and the switch commands (592 to 532 s for a droop run, not kept, since it changes the governor), and trtol 7 (stopped, not kept). The pulse count itself is what the band design has to cut: the plan's about five fine pulses would make a dvfs run of some 10 governed pulses.
- The powerdown bench failed in the clean-clone CI run of 4a2821d with "PD did not rise inside a high-side pulse": since the converter decks ramp the supplies with PD high, PD crosses half the supply during the ramp, at 5.0 us, and the bench took that crossing, measured from 1 us, for the trigger's rise. The bench now looks for PD's rise from 13 us, after its release at 12 us: PD rose at 37.25 us inside a high-side pulse, and the power-down current is 4.49 nA (signoff sim powerdown --corner tt, 2026-12-23, schematic, with the CI run sharing the machine).

## CI time (clean-clone CI runs of 2026-12-24, schematic)

- A clean-clone `.ci/run` of 469853a (8adb5a6 with its configuration's entries in another order, the ss-at-70-C row ahead of wake among the project rows) ran 114.4 minutes on the otherwise idle machine and ended SIGNOFF OPEN. signoff starts runs in the order of the rows, the locked rows first: idle, powerdown, load300 and droop at once, the droop samples from 14 minutes, the six dvfs runs from 32 to 50 minutes, the load300 samples from 52 minutes and its regulation runs from 76 minutes, and the project rows only from 87 minutes, once every locked run had started. The ss-at-70-C reference step (dvfs_settle_hivin, then a project row) started first among them at 86.8 minutes and took 27.7 minutes (1,657 s of analysis), which set the run's end; wake took 11 to 16 minutes a corner, apg_clock_phase 10, the mismatch benches 1 to 3 minutes a run.
- Wall time a run there: droop 24 to 38 minutes with its trim and corner runs (870 to 1,562 s in the analysis time that its log prints last), load300 9 to 19, dvfs 27 (ff_hot) and 37 minutes (tt) at 10 uA, and the four others stopped at the 40-minute limit, idle 25 and powerdown 28. Of some 690 CPU minutes in the locked rows' runs, dvfs took about 220 and gave two figures.
- One trim run of the droop deck at tt, traced in a scratch copy: 12,705 steps to the detector's trip at 84.5 us, of which some 8,400 before 30 us (the supply ramp, PD's release and BIAS_OK under the governor's windows), about 500 through the forced ramp and 3,700 at the trip, 257 s with the CI run sharing the machine. The start, not the ramp, is most of a trim run, and each trim, corner and step run pays it again.
- A landed CI run has taken about 10% longer than the same commit's clean-clone run here (4,517 s against 4,086 s for cf965f9), so 114.4 minutes would not have landed within 120. CI now stops every dvfs run at 20 minutes, where none finishes, and runs the ss-at-70-C step outside CI (make dvfs-hivin); the dvfs deck keeps a bench with 90 minutes for make typical, make dvfs-hivin and make dvfs-corners. dvfs_settle was already pending, and the crossing row's absence from CI is listed (dvfs_settle_hivin_ci). The cost itself is the governed pulses and the start every run repeats, which the band's fine-pulse count (dvfs_fine_pulses) and the start (bench_cpu_time) have to cut.
- With those two changes a clean-clone `.ci/run` of c219945 (2026-12-24, the machine otherwise idle) took 97.1 minutes (5,824 s) and ended SIGNOFF OPEN, exit 0. The project rows started at 66 minutes, wake's three runs (11 to 17 minutes) among the first, and the mismatch benches' 69 short runs closed the run. Every row that both it and the run of 4a2821d measured has the same worst figure in both.

## The converter runs' start and the droop corner run (schematic, 2026-12-24)

- Where the start of a converter run goes, from a scratch deck with load300's surroundings run to 36 us at tt (tmax 70 ns, `rusage all`): 13,781 accepted steps with the supplies ramped over 10 us, of which some 3,000 fall in the ramp (VDDL through 0.4 to 0.8 V under coarse ticks, and the cells' internal nodes following their supply), 1,150 at PD's release, 2,500 at BIAS_OK and the wake comparison, about 500 at each CLK32K edge with nothing else switching, and 4,500 in the first pulse. The approach of the reference's Schmitt node to BIAS_OK lies under fine ticks for only 170 ns (about 340 ticks), so narrower windows there would save little. The matrix load, that is the PSP103 evaluation, takes 155 of the 177 s of analysis. KLU in place of Sparse 1.3 gave 166 s against 172 s on the same deck, so the linear solver is not where the time goes, and it was not kept.
- A 2 us ramp from time zero was tried. The scratch deck then took 11,526 steps to 36 us against 13,781, with BIAS_OK 21 ns later and the same rail. At tt with tmax 70 ns, idle took 27,375 steps against 29,580 (77.788 nA against 77.789), powerdown 36,992 against 39,269 (4.492 nA in both), wake 17,683 against 19,953 (15.72 against 15.69 us) and load300 at VREF 0.8 V 31,637 against 33,858 (efficiency 89.435%, regulation 0.046%, ripple 19.82 mV), in scratch copies with 8 to 11 runs sharing the 8 cores.
- At ss_cold that ramp stopped with "time reversal in Icarus Shim VPI" at 1.0 us under all three step settings (49, 70 and 91 ns), where the ramp crossed the controller's input threshold at the instant the rail hold lets go. Started at 1.5 us, after the hold, it still stopped at 2.50 us, the threshold crossing, while the static code and trim pins were ideal levels following the SoC supply instead of the SoC's buffer cells (tried to save 40 of the deck's 875 devices), because every such pin then crossed the threshold at the same instant. With the cells back, the start passed at ss_cold, tt and ff_hot at tmax 49, 70 and 91 ns to 50 us (BIAS_OK at 38.84, 26.76 and 20.20 us). In the clean-clone CI run of d411422, which had that ramp, the droop deck's corner run at ss_cold, which runs with tmax 100 ns after a DC operating point, stopped with "timestep too small" at 2.905 us, in the ramp, and the CI run was stopped. The supplies ramp over 10 us again, and the static pins keep their cells.
- The droop deck measured its trimmed code a second time at the corner even where the corner is the trim's own 27 C and 1.2 V, which is every run at tt, the mismatch samples among them. There the trim run of that code now serves as the corner run (it gave the same guard band to the last digit before). A droop run at tt whose first trim code was the right one took 19.4 minutes with 10 runs sharing the 8 cores and the 2 us ramp above (trim code 6, guard band 24.45 mV, droop 52.04 mV).
- The one-shot's charging resistor was made 1.8% shorter (266 um of rppd), which held the on-time within 15% at every crossing corner (12.3 to 13.8% at ss_hot_hivin, -12.1 to -11.5% at ff_hot, -2.9 to -1.7% at tt; oneshot_block, 2026-12-24). In the clean-clone CI run of cf51959, which had it and the 10 us ramp, the droop deck's first trim run at tt stopped with "timestep too small" at 3.377 us, as VDDL entered the governor's 0.4 to 0.8 V window, under the trim runs' tmax of 100 ns. The same trim run had passed at every corner and sample without the change, so the trim runs' step setting lies outside what the governor was checked at (49, 70 and 91 ns), and the change was taken out until the trim runs are checked at three step settings. oneshot_ton_crossing stays in signoff/pending.
- A clean-clone `.ci/run` of f65097e (2026-12-24, with a helper's block runs on 2 cores for its first 32 minutes) took 95.4 minutes (5,725 s) and ended SIGNOFF OPEN, exit 0. It ran no corner run for the droop runs at tt, and every droop and guard band figure matched the run of c219945 (droop 50.63 to 57.75 mV, guard band 24.02 to 28.81 mV, schematic).

## The band comparators' mismatch (schematic, 2026-12-24)

- With 1/1 um pair fingers, 2/1 um latch NMOS and 1/1 um latch PMOS, the band thresholds' mismatch sigma is 1.17 mV (full) and 1.32 mV (half) over 30 samples at tt, over the 1.0 and 1.2 mV that band_full_corners and band_half_corners leave for 3 sigma (rows band_full_sigma and band_half_sigma, pending).
- Attempt 1, not kept: pair, latch and tail twice as wide at the same lengths (same current density), the dummy that repeats the extra fingers' drains on the VREF side with 1.9 um fingers (the larger pair draws VREF further down before the full comparator decides, about 1 mV of threshold, which the lighter dummy takes back), and the kickback capacitor 1.82 um square instead of 1.35. sa_band_offset over 30 samples at tt (`signoff sim signoff/huaca_rail.toml sa_band_offset --corner tt`, with the bench's power-up start below): full sigma 0.845 mV, half 0.947 mV; full threshold 34.06 to 39.13 mV and half 3.70 to 9.39 mV at 3 sigma. Without mismatch, at tt, ss_cold and ff_hot and VREF 0.6, 0.8 and 1.0 V: full 31.57 to 41.46 mV, half 5.41 to 7.75 mV, kickback -0.38 to +0.38 mV, slowest decision 10 mV from the trip 15.3 ns. At the four crossings (`signoff sim bench/crossings.toml sa_band_offset --corner NAME --samples 0`): full 31.8 to 41.2 mV, half 5.68 to 7.44 mV, slowest decision 18.6 ns (ss_hot_hivin, VREF 1.0 V), kickback -0.29 to +0.41 mV, all within their rows. The two comparators' idle leakage rose from 0.79 to 0.97 nA at tt and from 24.4 to 26.4 nA at ff, 70 C (a scratch run of 2026-12-24 on the two instances, not repeated). In the clean-clone CI run of dfbaeda, which had it, the droop deck's step run at ss_cold stopped in its operating point: after the trim (code 6, 25.57 mV at 27 C) and the corner run (24.10 mV, as before), gmin stepping, source stepping and the transient operating point all failed, with every node of the macro NaN, the OSDI divergence of shared/tool-notes.md. The step run cannot take a DC operating point first, as the corner run does, because the co-simulation runs only once a process. The other runs that had started (idle, powerdown, load300 at the three corners, droop at tt and ff_hot and its first samples) had shown no error when that CI run was stopped; they had not finished. The resize was taken out, and the sigma rows stay pending with its figures.
- The bench's own operating point failed at ss_cold at isolated points of the trip search with the resize (VREF 0.8 and 1.0 V), where the supplies are up at time zero and the idle clock gates' and comparators' series nodes are set only by leakage. Starting each trial from power-up (supplies ramped from zero in 5 ns, the first comparison at 20 ns setting every latch) passed all nine corner runs and all thirty samples with the resize, and with the present netlist gave the same full threshold at tt and VREF 0.8 V (36.476 mV) and a half threshold 0.04 mV lower, within the search's 0.05 mV resolution; but with the present netlist it stopped with "timestep too small" at 31.3 ns, inside the first comparison, at ff_hot and VREF 1.0 V, just past the bench's fine breakpoints (19.9 to 30.3 ns). The bench was left as it was; the sigma rows' reasons in signoff/pending say so.

## The droop deck's trim runs at three step settings, and the one-shot's resistor again (schematic, 2026-12-24)

- The droop deck's trim and corner runs had a tmax of 100 ns, outside the 49 to 91 ns at which the governor was checked, and with the one-shot's resistor 1.8% shorter the first trim run at tt stopped there (clean-clone CI run of cf51959). They now run at 70 ns, as the step run does. With the 266 um resistor the whole droop deck was run at tmax 49, 70 and 91 ns for the trim and corner runs, at tt, ss_cold and ff_hot (`signoff sim signoff/huaca_rail.toml droop --corner NAME --samples 0`, nine scratch copies, 9 to 12 runs sharing the 8 cores). Every run simulated through its trim, corner and step runs. All three settings gave the same figures to 0.1 uV: trim code 6 at tt and ss_cold, 7 at ff_hot; guard band 24.454 (tt), 24.099 (ss_cold) and 28.809 mV (ff_hot); droop 51.39, 56.21 and 56.94 mV; the detector's trip after the step 33.21, 37.29 and 34.48 mV. With 271 um the droop was 52.04, 56.88 and 57.75 mV (clean-clone CI run of c219945).
- Two of the nine runs (ff_hot at 70 ns, in a trim run; ss_cold at 49 ns, in the corner run) lost the guard band to the measurement, not the simulation: each run stops on the detector's trip, and where the crossing fell on the run's last point, `meas find at` refused it as out of interval (ngspice refuses the last point itself, tried on an RC deck). The deck now takes that point's rail there. Rerun with it, ff_hot at 70 ns gave the figures above, and ss_cold at 49 ns gave a guard band of 24.0990 mV from the last point, against 24.0989 mV from the interpolated crossing at the other settings.
- The one-shot's on-time error with 266 um (`signoff sim ... oneshot_block`, 2026-12-24): -2.9 to -1.7% at tt, 8.6 to 10.1% at ss_cold, -12.1 to -11.5% at ff_hot, and at the crossings 12.3 to 13.8% (ss_hot_hivin), -10.0 to -10.3% (ff_hot_lowvin), -9.2 to -10.5% (ss_fastrc) and 8.1 to 11.3% (ff_slowrc), all within 15% (doc/crossings.md). oneshot_ton_crossing leaves signoff/pending.
- A clean-clone `.ci/run` of 13ec423, which has the 266 um resistor and the droop deck at tmax 70 ns, took 105.8 minutes (6,349 s) and ended SIGNOFF OPEN, exit 0, with two scratch dvfs runs at ss_cold on 2 cores for its first 56 minutes and a droop run for its first 20. Every droop run finished: droop 51.39 (tt), 56.21 (ss_cold), 56.94 mV (ff_hot), the scratch runs' figures to the digit, and 50.01 to 52.08 mV over the five samples, guard band 24.02 to 28.81 mV as before. load300 gave efficiency 86.14 to 89.87% and regulation within 1.09%; ripple at tt went from 19.82 to 21.06 mV (stretch row, missed before and after).

## The detector's wake-up mask and READY (schematic, 2026-12-25)

- A load stepped just after READY goes unseen at ss_cold. After PD falls, ctdet holds o low and p high until en, charged from PB into its MIM capacitor, crosses the enb inverter, and the p clamp takes en itself as its gate, so p lets go only as en nears VDDL. The mask follows the bias current, and at ss_cold it outlasts BIAS_OK by some 13 us, while READY follows BIAS_OK and the wake decision at once: in a traced run of the deck's first version at ss_cold en was still at 0.50 V and enb at 0.97 V 12 us after READY.
- The ready_step deck (row droop_ready) steps the load from 10 uA to 5 mA with 100 ns edges 1.9 us after READY, with the rail started 1 mV above VREF so that READY follows BIAS_OK with no wake pulse, and detector trim code 7. With the 3.6 um mask capacitor (`signoff sim signoff/huaca_rail.toml ready_step --corner NAME`, 2026-12-25, up to 8 runs sharing the 8 cores) the droop is 106.11 mV at ss_cold, with no detector trip inside the run, 37.82 mV at tt and 35.39 mV at ff_hot, where the detector trips 3.55 and 3.33 us after the step. The row was pending until attempt 2 below.
- A first version of the deck stepped 0.65 us after READY and gave 86.66 mV at ss_cold, which met the limit and hid the fault. The decision that clears the wake latch also starts one pacing period, because the arm latch held it, and that period's comparison, 1.71 us after READY, caught the falling rail and fired one pulse; the rail then fell 90 mV from the pulse's top with the detector still masked. The step now follows that comparison, and the deck stops with an error where the path is still pacing or armed at the step.
- Attempt 1, taken out. An inverter after enb gave ctdet an ARMED output, which drove the p clamp in place of en, so that both clamps let go on one sharp edge, and the pulse path's READY became the AND of the cleared wake latch and ARMED. In scratch runs ready_step gave 36.17 mV at tt, 40.13 mV at ss_cold and 35.39 mV at ff_hot, the detector tripping 3.40, 3.76 and 3.33 us after the step, with READY at 49.27 us at ss_cold against 38.85 us; wake_ready at ss_cold rose from 27.91 to 37.22 us, and bias_start, bias_loop, apg_wake_forced and ctdet_block held at every corner. The pulse path's port first had the name ARMED, which ngspice, being case-blind, joined to the arm latch's net armed inside apg, so READY was a 0.6 ns pulse and no load ever stepped; it was renamed DETARMED.
- With attempt 1, runs that passed before stopped where the step sequence moved. ctdet_block at tt, code 15, stopped at the reference's BIAS_OK snap, where the bench has no breakpoints, and passed at tmax 40 and 60 ns. The idle deck at tt stopped at 3.409 us in the supply ramp (step 8.75e-20 s, VDDL at 0.397 V, just under the governor's ramp window at 0.4 V), with an operating point within 1 mV of the earlier netlist's on every node; 6 us runs passed at tmax 49 and 91 ns, and at 49, 70 and 91 ns with the window opened at 0.3 V. With that window the clean-clone CI run of ae0b3a2 (2026-12-25) gave droop 51.39 mV and guard band 24.45 mV at tt and powerdown 4.53 nA, but the droop deck's step run at ss_cold stopped in its operating point (gmin and source stepping and the transient operating point failed after the trim, 25.57 mV, and the corner run, 24.11 mV), as the band comparators' resize did, and the idle run at tt did not finish within the bench's 30 minutes, where it took 20 to 25 before. The run was stopped at 48 minutes, and the change and the window were taken out.
- Where the idle run's time went with attempt 1: the idle deck at tt run to 70 us, side by side with the earlier netlist's, took 1,009 s of analysis against 821 s, with 12,303 accepted points against 11,624, most of the extra in the supply ramp under the 0.3 V window (scratch runs of 2026-12-25, with the CI run sharing the cores for their first 15 minutes). In the clean-clone CI run of 47dd098, on the earlier netlist, the idle run at tt took 29 of its 30 minutes, with the two runs at 70 C beside it from the start, so the bench now has 40.
- A next attempt has to carry the droop step run's operating point at ss_cold with the netlist changed (the step run cannot take a DC operating point first, because the co-simulation runs once a process), for instance by starting that run with VIN ramped as well, so that the operating point at time zero has every supply at zero, and be checked on every converter deck at every corner before a CI run.
- Attempt 2, taken: the mask's MIM at half its area, 2.55 um square instead of 3.6, so that en reaches enb's threshold in half the time on the same current from PB. Scratch decks of bias and ctdet alone (the kit's corner models, trim code 7, PD falling at 5 us, VOUT held at VREF through 1 ohm, 2026-12-26, schematic) at tt, ss and ff transistors with typical, worst-case and best-case passives, at 0, 27 and 70 C and VDDL 1.08, 1.2 and 1.32 V, 27 conditions each:
  - With 3.6 um the mask outlasted BIAS_OK at all nine ss conditions, by up to 13.7 us (0 C, 1.2 V), and a 10.6 mV/us ramp from BIAS_OK plus 3.5 us, about 1.9 us after READY, tripped DET up to 85.6 mV lower than the same ramp from 100 us (676.2 against 761.7 mV at ss, 0 C, 1.32 V).
  - With 2.55 um the mask ends before BIAS_OK at all 27, with 5.1 us to spare at the closest (ss, 0 C, 1.08 V: 25.0 against 30.1 us after PD), and the early ramp trips within 2.6 mV of the late one (759.2 against 761.8 mV, the same condition as above). With VOUT at VREF from PD's release DET stayed below 4.6 mV, its glitch at PD's edge, with either size. VIN does not reach the reference or the detector, so the VIN range needs no run of its own.
- With 2.55 um, on the converter decks (`signoff sim signoff/huaca_rail.toml BENCH`, 2026-12-26, up to 13 runs sharing the 8 cores): ready_step 36.15 mV (tt), 40.58 (ss_cold) and 35.40 (ff_hot), the detector tripping 3.40, 3.80 and 3.33 us after the step, against 37.82, 106.11 with no trip, and 35.39 mV with 3.6 um, READY at 26.79, 38.87 and 20.21 us; droop at tt 51.3897 mV, guard band 24.4541 mV, the detector's trip 33.22 mV; at ss_cold trim code 6, guard band 24.09 mV and droop 56.20 mV, where the first attempt had stopped in the step run's operating point; at ff_hot trim code 7, guard band 28.8094 mV and droop 56.9429 mV, the detector's trip 34.49 mV; the five samples at tt droop 50.01 to 52.08 mV and guard band 24.02 to 25.99 mV; idle 77.789 nA at tt and 194.58 nA at 70 C; powerdown 4.4927 nA at tt and 38.709 nA at 70 C, as before; wake_ready 15.71, 27.93 and 8.92 us against 15.69, 27.91 and 8.93; load300 at the three corners and three references efficiency 83.56 to 91.83% (86.135 at ff_hot, 89.3385 at tt and 89.867 at ss_cold with VREF 0.8 V) and regulation within 1.0924%, each within 0.001 points of the README's figures. Block benches at the three corners: bias_start 10.17 to 33.12 us (33.08 before at ss_cold), bias_loop within 0.364, and ctdet_block the same guard bands and delays at codes 0, 7 and 15, its current at ss_cold 20.58 against 22.48 nA in its window from 60 to 80 us, where en no longer charges.
- ctdet_block at the ss_fastrc crossing stopped with 'timestep too small' 2 ns into PD's rising edge at 290 us, inside the PD buffer, for every code and at tmax 40, 50 and 60 ns, where the bench has no breakpoints; with 3.6 um it passes. A corner every 0.5 ns from 289.999 to 290.019 us (a PWL on a 1 kohm resistor, as the converter decks' governor does with its windows) carried it at all three settings. The same ceiling over PD's fall at 5 us as well moved the steps from there on, and the run at tt then stopped at BIAS_OK's snap (21.6 us), where the first attempt's run had also stopped, so only the rising edge has it. With it ctdet_block passed at tt, ss_cold, ff_hot and the four crossings at tmax 50 ns, and at 40 and 60 ns in scratch copies of those runs, with the figures of doc/crossings.md.
- droop_ready leaves signoff/pending, so CI runs the three ready_step runs whole, with 60 minutes, and the bench ready_step_long, which ran them outside CI, is gone; make ready-step runs the ready_step bench.
- Not run with 2.55 um outside CI: dvfs, which CI stops at 1 minute (pending), load300's samples, and the converter decks at other step settings, since the change moves the mask's end, not a step window. The comparator and pulse-path benches hold no detector.
- The clean-clone CI run of d3b2497 (2026-12-26 from 05:40, one scratch run beside it for its first 1.3 minutes) took 73.1 minutes (4,385 s) and ended SIGNOFF OPEN, exit 0, pytest's 59 tests passed and every failing row on signoff/pending. droop_ready 36.15, 40.58 and 35.40 mV and the droop deck's figures were those of the runs above to the digit: droop 51.39, 56.20 and 56.94 mV, samples 50.01 to 52.08 mV, guard band 24.09 to 28.81 mV, samples 24.02 to 25.99 mV. quiescent 77.79 nA, powerdown 4.49 nA, quiescent_hot 194.58 nA and powerdown_hot 38.71 nA as before; efficiency 86.14 to 89.87% and regulation within 1.092%; wake_ready 8.92 to 27.93 us; bias_startup 10.17 to 33.12 us; the comparator and band rows as before. Its runs took some 570 run-minutes (droop 196, load300 138, sa_band_offset 45, powerdown 43, wake 39, ready_step 38, idle 35, apg_clock_phase 26), about half of what the same kinds of runs took on 2026-12-25, so the machine ran about twice as fast as then; ready_step at ss_cold, started at 54.5 minutes once every locked run had started, ended last.
- A clean-clone CI run of 30b1918, which differs from d3b2497 in text alone (2026-12-26 from 06:59, with the leakage bench's four runs beside it for some 8 minutes), took 77.5 minutes (4,652 s), SIGNOFF OPEN, exit 0, and gave every row's figure of the run of d3b2497 to the digit.
- That run noted that ready_step's operating point at ss_cold converged only by ngspice's transient fallback: at time zero, where VDDL is 0 V, gmin and source stepping failed. A 20 ns run of the same deck with the 3.6 um capacitor falls back in the same way, as a capacitor is open at the operating point, so the note does not come from this change; the run then passes BIAS_OK and READY as the deck did before (READY at 38.87 against 38.85 us).

## CI time (schematic, 2026-12-25)

- The commits of 2026-12-25 named in these notes (ae0b3a2, 47dd098, 393798d, 0cdd75f, 838cb0e and 8eeba74) are not in the history: the stops that carried them did not land, as the landing machine's CI run did not end within its 120 minutes. Their work is in 7f3cd27, whose decks are those of 8eeba74 with one comment changed in bench/load300.sp, and whose leakage bench is the one this section's leakage account used.
- The clean-clone CI run of 47dd098 (2026-12-25), with the 3.6 um mask capacitor, the runs at 70 C and droop_ready, had not ended after 120 minutes. Its runs took 1.2 to 1.4 times as long as those of c219945 (droop 33 to 53 minutes, load300 16 to 22, idle 29, powerdown 35), the runs at 70 C held two of the eight slots for their first 28 and 34 minutes (powerdown_hot 38.71 nA, quiescent_hot stopped at 30 minutes), the six dvfs runs took their 20 minutes each with none finishing, and the project rows started at 106 minutes. The idle bench has had 40 minutes since, and the dvfs runs stopped at 5 minutes, since none finishes within 20 either. With those budgets the CI run of 0cdd75f did not end within the 120 minutes of the landing machine.
- Where a converter run's time goes: the idle deck at tt, run to 70 us with its time points written out, took 821 s for 11,624 accepted points (1,422 rejected) with 7 runs sharing the 8 cores. The supply ramp's coarse window (VDDL 0.4 to 0.8 V, ticks every 5 ns) took 2,907 points, about 4.4 a tick, since each tick cuts the step back to some 0.3 ns; PD's release 1,077; BIAS_OK and the wake decision 2,140 and 569; each CLK32K rising edge with its comparison 860 to 870, each falling edge 470 to 490, where the controller's gates switch; the quiet stretches run at the 70 ns ceiling. Matrix loading, that is the PSP devices, took 404 of 472 s on the same deck to 40 us, so the linear solver hardly matters: KLU in place of Sparse 1.3 was slower on that deck (not finished after 11 minutes against 8). The rise time of the governor's dac_bridge (1 ps, 0.1, 0.25 or 0.5 ns) changed nothing, to the point.
- ngspice tightens trtol from 7 to 1 once XSPICE devices are present, and the governor is one. With xtrtol=7 the same 70 us took 518 s (9,867 points, 570 rejected), and the whole idle deck at tt gave 77.74 nA against 77.79 in 1,325 s; but wake stopped with 'timestep too small' at ff_hot (23.78 us) and ss_cold (42.31 us), ready_step at ff_hot (20.25 us), and xtrtol=3 stopped the idle deck at 3.36 us in the supply ramp. It was not taken.
- One run's time at tt with up to 8 runs sharing the cores (`signoff sim`, 2026-12-25): wake 1,849 s, ready_step 1,695 s, load300 1,278 s, apg_clock_phase 993 s, apg_wake_forced 163 s, sa_offset 54 s a sample, sa_band_offset 344 s a corner run (four searches) and some 170 s a sample (two), and a droop trim run some 7.4 minutes. Scheduled in signoff's order (the locked rows first) on 8 slots, these times reproduce the start times of the CI run of 47dd098 within 8 minutes (the bias rows at 97 against 101 minutes, wake at 98 to 106 against 101 to 110, ready_step at 111 to 112 against 110 to 116), and give 0cdd75f's CI some 153 minutes on this machine today, 1,189 run-minutes. For 9bbcb2b, which runs the same rows as c219945, the same schedule gives 144 minutes, against 97 for c219945's clean-clone run here on 2026-12-24 and 5,316 s for 9bbcb2b's landed CI: the same runs take about 1.5 times as long here today.
- A stop and a resume of one analysis did not keep the points: load300 at tt stopped at READY and resumed to 1 us past its window's close (the third CLK32K edge after the first edge after READY) took 1,099 s against 1,278 s and gave efficiency 89.338% against 89.339% and regulation 0.086456% against 0.086454%, so the points after the resume moved (on an RC and d_osc deck they did not). Any moved point can stop a run at another corner, so load300 was left as it was.
- What CI runs now, with no point moved: the droop and ready_step runs end 10.2 us after the step instead of 11.5, past the 10 us of their measurement, by the threshold of the stop they already had, which ends a run at a point without a resume; the dvfs runs stop at 1 minute. The schedule above gives some 148 minutes for this on this machine today.
- In the clean-clone CI run of 393798d (2026-12-25, from 17:06, with one scratch run beside it from 17:59 to 18:42) the powerdown run at tt passed the bench's 40 minutes and the droop run at ss_cold the bench's 60, and both were ended there, time-outs, where they had taken 35 and 53 minutes that morning; the run took 156.4 minutes (9,384 s) and ended SIGNOFF FAIL on those two alone, every other row passing or pending; the same deck with 60 minutes (`signoff sim signoff/huaca_rail.toml powerdown --corner tt`, with that CI run sharing the cores) gave 4.4927 nA, the figure of 13ec423, in 2,556 s. The idle runs at tt and 70 C took 32 minutes each of their 40. The converter benches now have about twice the longest run seen (idle 60, powerdown 80, load300 45, droop 90, wake and ready_step 60 minutes, apg_clock_phase 35), since a run ended by its budget fails its row, and the budget moves no point.
- The same run gave quiescent_hot for the first time: 194.58 nA at typical transistors, 70 C, VIN 2.5 V and VDDL 1.32 V, 20.50 nA from VIN and 174.08 nA from VDDL, against 77.79 nA at 27 C; powerdown_hot 38.71 nA as before; droop 51.39 (tt) and 56.94 mV (ff_hot) as before, to the digit, with the step run ended at 10.2 us.


## CI time, second set (schematic, 2026-12-25)

- The CI run of 838cb0e did not end within the landing machine's 120 minutes either. The cuts below end runs earlier at a point, by a stop, so every point before the stop is that of the whole run and no figure moves; the runs named were compared with the clean-clone CI run of 393798d digit for digit.
- The comparator benches ran each trial to 220 ns, while the second comparison, clocked at 120 ns, decides within 5 to 31 ns, and its cmp settles one stage before done. A trial of sa_offset and sa_band_offset now stops where the searched comparator's done rises after 121 ns. One trial of sa_band_offset's first sample at tt took 848 points and 4.1 s against 1,872 points and 8.1 s (ngspice alone on the machine). All 30 samples and 9 corner runs of sa_band_offset (`signoff sim signoff/huaca_rail.toml sa_band_offset --corner tt` and `--corner ss_cold,ff_hot --samples 0`) and all 30 samples of sa_offset (`signoff sim signoff/huaca_rail.toml sa_offset --corner tt`) gave the CI run's figures to the last digit; sa_band_offset took 97 CPU minutes in all with up to 8 runs sharing the cores.
- load300 measures three CLK32K periods from the first edge after READY. At VDDL 1.2 and 1.32 V READY came at 20.2 to 27.2 us in the CI run of 393798d, before the edge at 32.5 us, so the window closes at 124.1 us, but every run went on to 154.8 us, the end that ss_cold needs (READY at 38.9 us). Above VDDL 1.1 V the run now stops at 124.3 us, and goes on to 154.8 us where READY came after 32.4 us after all. At tt and VREF 0.8 V it gave 89.3388%, 0.0864541% and 21.0579 mV in 1,076 s of analysis, alone on the machine.
- droop_ready is pending, and its three ready_step runs took 10 to 25 minutes of analysis each in the CI run of 393798d. CI stops them at 1 minute, as it does the dvfs runs, and `make ready-step` runs them with 60 minutes (bench ready_step_long). The pending row says so.
- Tried and not taken: the full and half band searches side by side in each trial, each band comparator on a VOUT source of its own (15 trials a sample instead of 29). On samples 1 to 3 at tt the half threshold moved by +0.20 to +0.24 mV and the full one by -0.04 to -0.07 mV, four to five times the search's 0.05 mV resolution: in the product both comparators see one VOUT, so near one comparator's trip the other decides firmly, and a partner deciding near its own trip kicks VREF differently.
- The clean-clone CI run of 8eeba74, which has the cuts above (2026-12-25 from 23:03, the machine otherwise idle), took 134.2 minutes (8,050 s) and ended SIGNOFF OPEN, exit 0, every failing row on signoff/pending. Every figure matched the CI run of 393798d, and where that run gave none (droop and guard band at ss_cold, powerdown) that of 13ec423: droop 51.39, 56.21 and 56.94 mV, samples 50.01 to 52.08 mV, guard band 24.02 to 28.81 mV, powerdown 4.4927 nA, quiescent 77.79 nA, quiescent_hot 194.58 nA, powerdown_hot 38.71 nA, efficiency 86.14 to 89.87%, wake_ready 8.93 to 27.91 us, the comparator and band rows to the digit. Its runs took some 1,020 run-minutes, read from when each run's log first appeared (looked for every 30 s) and from its last write: droop 389 (the step runs 1,247 to 2,543 s of analysis), load300 265, powerdown 87, idle 72, wake 70, sa_band_offset 70, apg_clock_phase 51, apg_wake_forced 8, sa_offset 7. The droop step runs took 1,247 s (ff_hot) to 2,050 s (tt) against 1,451 and 1,804 s in the CI run of 393798d, so the machine ran at about the speed of that afternoon, some 1.5 times slower than on 2026-12-24. Every cut left that moves no point is taken; what remains is the converter's own events and starts (shared/architecture.md, CPU time). A CI run within 120 minutes on such a day needs about 200 run-minutes less.

## Leakage at 70 C, block by block (schematic, 2026-12-26)

- The leakage bench (make leakage) had fallen behind the pulse path's pins again: since the band comparators came in on 2026-12-23 apg has seven more pins (the band comparators' cmp and done, their clock and the full and half codes), and ngspice stopped at once with "Too few parameters for subcircuit type apg". The bench now drives those inputs from cells held low, loads the outputs, and runs the two band comparators on a supply of their own on the main comparator's clock.
- With it (`signoff sim signoff/huaca_rail.toml leakage --corner tt,ss_cold,ff_hot`) the control's static current is 43.2 (tt), 21.5 (ss_cold) and 424.4 nA (ff_hot), against 39.6, 21.2 and 320.3 before the band comparators: the band comparators 0.87, 0.12 and 28.6 nA, and the pulse path, held in reset, 9.87, 0.73 and 302.5 nA against 226.9 at ff_hot. Switches and drivers from VIN, pacer, one-shot and zcd gave the figures of the README's block table again.
- With the detector's mask capacitor at half its area (2.55 um square) the same runs give 43.24 (tt), 20.87 (ss_cold) and 424.39 nA (ff_hot), and 101.03 nA at the conditions of quiescent_hot (2026-12-26): only ss_cold moves, where en no longer charges in the bench's window from 50 to 60 us, the detector drawing 14.19 nA.
- At the conditions of quiescent_hot (typical transistors, 70 C, VDDL 1.32 V, VIN 2.5 V; `--corner tt --at temp=70 --at vdd=1.32 --at vin=2.5`): control 101.0 nA, of which the pulse path 49.8, the detector 30.3 (its budget is 30), the reference 11.6 (its core budget is 10), the band comparators 4.5, the main comparator 2.2, zcd 1.3, one-shot 0.9, pacer 0.3; 20.5 nA from VIN, twice the switches' and drivers' 10 nA budget at typical. The idle run there draws 174.1 nA from VDDL (clean-clone CI runs of 393798d and 8eeba74), so some 73 nA come from what the bench leaves out or holds otherwise: the mode controller's gates, the cells that CLK32K switches, and the pulse path out of reset. quiescent_hot needs about 95 nA less in all; the pulse path's cells, the controller's gates and the detector hold most of it.
- The mode controller's 47 gates alone (build/mc/mc_gates.sp in a scratch deck, clock low, out of reset, static inputs, typical transistors) draw 7.6 nA at 27 C and 1.2 V and 41.1 nA at 70 C and 1.32 V, so they hold some 41 of those 73 nA; the rest, about 32 nA, lies in the cells that CLK32K switches and in the pulse path out of reset, which no bench has split yet.
- The same account at 27 C and 1.2 V (tt): idle draws 77.01 nA from VDDL (clean-clone CI run of 8eeba74), the leakage bench's control 43.2 nA and the controller's gates 7.6 nA, which leaves about 26 nA for the switched cells and the pulse path out of reset, against about 32 nA at 70 C. So the part that grows with temperature is leakage (43 to 101 nA in the blocks, 8 to 41 nA in the controller's gates, 0.8 to 20.5 nA from VIN), and the part that stays near 26 to 32 nA behaves like the switching charge of CLK32K's edges, which the architecture budgets at about 1.4 nA a clocked flip-flop. A mend has to take about 95 nA out of the leakage at 70 C.

## Quiescent and power-down current at 70 C (schematic, 2026-12-26)

- Where the idle current goes at 70 C. The idle deck at the conditions of quiescent_hot, in a scratch copy with a 0 V source in each block's VDDL branch and one between the switched rail and the controller, over two CLK32K periods (63.04 to 124.07 us; `signoff sim signoff/huaca_rail.toml idle --corner tt --at temp=70 --at vdd=1.32 --at vin=2.5`, before the change below): 196.44 nA, 20.50 from VIN and 175.94 from VDDL. Pulse path's cells 67.4 nA, mode controller 47.5, detector 30.3, reference 11.7, main comparator 5.9, band comparators 4.5, zcd 1.3, one-shot 0.9, pacer 0.3, level shifters 0.2. The same sources in VIN's branches stopped that run at its first step (time 1e-10 s) at tmax 60 and 70 ns, so VIN was split in an operating point instead.
- The logic alone, pulse path and controller, draws some 115 nA there, more than the row's 100 nA with every other block at zero. Held static (scratch operating points, typical, 70 C), the controller's 47 gates draw 41.2 nA at 1.32 V and the pulse path's cells, held in reset, 50.0 nA, 0.6 to 0.9 nA a cell and some five times their figures at 27 C and 1.2 V; the rest of the 115 nA is the comparisons that CLK32K starts and the state out of reset. The kit's cells come with one threshold voltage, so no cell choice changes that figure by much.
- VIN. In an operating point of the power stage at 70 C, VIN 2.5 V, LX held at 0.816 V (scratch deck), the high-side sg13_hv_pmos drew 19.48 of the 20.50 nA, the drivers 1.0 and the shifters 0.02 nA. It is channel leakage: 13.9 pA a 10 um finger with junction areas given or left out, in proportion to the fingers, and at l 0.6 um half of that at l 0.4 um, with the on-resistance 1.6 times as large.
- Power-down, VDDL. An operating point of the whole macro with PD high at the same conditions, VOUT at 0.8 V (scratch deck): the pulse path's VDDL pin 7.3 nA, of which 4.8 nA the header's off leakage (VDDSW at 18 mV) and the rest the always-on cells in front of it; zcd 1.3, one-shot 0.9, detector 0.85, reference 0.4, pacer 0.3, shifters 0.2 nA. The three comparators, caught mid-decision in that operating point, draw 6.7 nA in the leakage bench.
- Attempt 1, taken in part: the high-side switch at half its width (7 mm in 700 fingers) and the header as a 128 um sg13_hv_pmos at l 0.4 um, which leaks 0.17 nA at 70 C against 4.8 and matches the old header's on-resistance, about 150 ohm at VDDL 1.08 V at tt and 70 C and at ss and 0 C (scratch operating points); the header was taken out again (below). stage_block at tt: on-resistance 1.152 against 0.569 ohm, peak current 40.89 against 41.45 mA, dead times 1.88 and 2.06 ns against 1.95 and 2.08 ns. Scratch runs with both (`signoff sim`, 2026-12-26): powerdown at 70 C 24.31 nA (VIN 10.88, VDDL 13.43), and 19.27 nA at 70 C, VDDL 1.08 V, VIN 1.5 V (9.33, 9.93); idle at 70 C 184.42 nA (10.76, 173.66); load300 at tt 88.96%, regulation 0.109%, ripple 21.81 mV; droop at tt 50.99 mV, guard band 24.454 mV; wake_ready at tt 15.70 us; droop_ready at tt 36.155 mV. Leakage bench: VIN 0.41 (tt), 0.0069 (ss_cold) and 42.95 nA (ff_hot) against 0.78, 0.013 and 81.3; at the conditions of quiescent_hot 10.78 nA from VIN.
- Attempt 2, not taken: the pulse path without its eight output buffers on CODE and MODE, the controller's own output gates driving those nets (scratch copy of attempt 1 with the split sources): 182.08 nA over the same two periods, the pulse path's pin 110.3 nA against 114.9 in the split run before attempt 1, so 4.6 nA. The controller's co-simulation needs real cells on its outputs, and the row stays missed by some 80 nA.
- Attempt 3, not taken: the logic at a lower supply. The same split run with the pulse path's pin, which feeds the header and so the controller, on its own 1.0 V supply: the logic drew 77.8 nA (controller 30.8) against 114.9, and the rest of the macro 65.6 nA (VIN 10.76), some 143 nA in all if a regulator fed the logic at no cost. Its outputs then swing 1.0 V into blocks on VDDL and into the SoC, so it would need a level shifter on each of its sixteen output lines, a block that the specification does not name, and the row would still be missed by over 40 nA.
- quiescent_hot stays in signoff/pending with 184.85 nA (10.76 from VIN, 174.08 from VDDL; clean-clone CI run of d44603d). To meet it the logic has to draw under about 34 nA at 70 C, since the rest of the macro draws 65.6 nA there with attempt 1 (attempt 3's run), under a third of what the kit's cells draw for the same function, which takes logic on thick-oxide devices in place of the kit's cells, or a power gate with state retention between events; the specification names a cell-based pulse path and asks no new feature here.
- In the clean-clone CI run of 9bb7178, which has attempt 1, the droop deck's step run of mismatch sample 5 at tt stopped with 'timestep too small' at 3.2295 us, in the supply ramp with VDDL at 0.39 V, just under the governor's ramp window at 0.4 V, where the main and band comparators' latches settle as their supply passes the thresholds (the band comparator xcmpf's q and qb moved 14 mV in the last step). The same run alone to 4 us (scratch copy of that run's deck, trim code 1) stopped at the same point at tmax 70 ns and passed at 49 and 91 ns. The window now opens at 0.3 V, and with it that run passed to 4 us at tmax 49, 70 and 91 ns. The CI run was stopped at 41 minutes, since that sample's row could no longer pass.
- With the window at 0.3 V, the first 6 us of each converter deck, which hold the whole 0.3 to 0.4 V stretch of the ramp (scratch copies of the decks of the CI run of 9bb7178, which has the thick-oxide header, with their corner headers, the droop deck's trim run with trim code 6 and its step run with code 6, 2026-12-26): idle, powerdown, load300 at VREF 0.8 V, wake, ready_step and the droop deck's trim and step runs at tt, ss_cold and ff_hot, and the droop deck's trim and step runs of samples 1 to 5 at tt, each at tmax 49 and 91 ns, and the droop step runs at 70 ns at tt, ss_cold, ff_hot and samples 1 and 2: all 67 runs reached 6 us. At 70 ns the CI runs below hold every deck whole; whole runs at 49 and 91 ns were not made, and the ramp checks were not repeated once the header went back to sg13_lv_pmos.
- In the clean-clone CI run of 21815b4 (hv header, switch at half width, window at 0.3 V) every converter run ended (idle 77.17 nA at 27 C and 184.42 nA at 70 C, powerdown 3.52 and 24.31 nA, efficiency at VREF 0.8 V 88.96 (tt), 88.94 (ss_cold) and 86.40% (ff_hot), droop 50.99, 55.60 and 56.55 mV, samples 49.64 to 51.69 mV), but apg_wake_forced stopped at tt (82 ns) and ss_cold (217 ns), after PD's rise and outside the bench's governor windows, where the stand-in one-shot ended a pulse. With its first window widened to PD's fall it ran through and counted 3 faults at each corner (tt, ss_cold, ff_hot; tmax 1.5, 2 and 2.5 ns): VDDSW was still 1.135 V at PD's release at tt, against 0.255 V with the 16 um sg13_lv_pmos, so the forced latches held no wrong state, and HSON and LSON reached 1.15 V before BIAS_OK. The bench forces busy high as PD rises, and pdoff, now driving about seven times the gate capacitance from its nor2b_1, loses the race to the forced busy, so the header stays on. The thick-oxide header was taken out, and the widened window with it: power-down at 70 C keeps the header's 4.8 nA, some 28.9 nA in all by the figures above. A thick-oxide header wants its own driver on pdoff, checked on apg_wake_forced at every corner, before it comes back.
- The clean-clone CI run of d44603d (half-width switch, sg13_lv_pmos header, ramp window at 0.3 V; 2026-12-26 from 14:15, with one scratch leakage run beside it for its first 20 minutes) took 76.0 minutes (4,558 s) and ended SIGNOFF OPEN, exit 0, pytest's 59 tests passed and every failing row on signoff/pending. powerdown_hot 28.86 nA (10.88 from VIN, 17.98 from VDDL), met; quiescent_hot 184.85 nA (10.76, 174.08), missed; quiescent 78.87 nA and powerdown 4.07 nA at 27 C; the other rows are in the README. Its runs took some 560 run-minutes.
