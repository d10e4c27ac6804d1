# Crossings

The sign-off corners pair the slow process with the cold end and the low supplies, and the fast process with the hot end and the high supplies. Each block's shortest bench was also run once, outside CI, where the ranges cross. The corners are in bench/crossings.toml, and `make crossings` runs every block bench at them (`signoff sim bench/crossings.toml BENCH --corner NAME`).

| corner | process | res, cap, hbt | VDDL | VIN | temperature |
|---|---|---|---|---|---|
| ss_hot_hivin | ss | wcs | 1.08 | 2.5 | 70 |
| ff_hot_lowvin | ff | bcs | 1.08 | 1.5 | 70 |
| ss_fastrc | ss | bcs | 1.08 | 1.5 | 0 |
| ff_slowrc | ff | wcs | 1.32 | 2.5 | 70 |

All figures below are from the schematic. The block benches ran on 2026-12-23 with the commands of `make crossings` (`signoff sim bench/crossings.toml BENCH --corner NAME --samples 0`), one loop a corner, each run given `-j 1` and its own `--out` folder, with up to 14 runs sharing the 8 cores. The mismatch benches (sa_offset, sa_band_offset) ran with no samples, so they give the nominal part's offset and thresholds.

## Every block bench at the crossings

Targets are the first-cut targets of the block table in the plan (architecture, Blocks) and the project rows of bench/crossings.toml.

| bench | figure | ss_hot_hivin | ff_hot_lowvin | ss_fastrc | ff_slowrc | target |
|---|---|---|---|---|---|---|
| bias_start | start-up to within 10%, us (startup_us) | 22.82 | 9.31 | 22.02 | 18.94 | at most 40 |
| bias_start | reference current, nA (ibias_na) | 8.56 | 17.10 | 9.67 | 11.81 | |
| bias_loop | loop gain | 0.338 | 0.362 | 0.375 | 0.315 | at most 0.7 |
| ctdet_block | supply current, nA (i_na) | 31.4 | 66.5 | 34.6 | 47.6 | 30 at tt |
| ctdet_block | guard band at codes 0, 7, 15, mV | 15.6, 30.4, 50.7 | 14.5, 29.4, 50.0 | 13.2, 25.1, 41.5 | 12.7, 27.0, 47.2 | 25 +/- 3 reachable |
| ctdet_block | delay at code 7, us | 0.97 | 0.52 | 0.92 | 0.81 | at most 1.5 |
| sa_comp_block | decision, ns (t_decide_ns) | 7.56 | 6.08 | 6.02 | 3.88 | at most 20 |
| sa_comp_block | current at 32 kHz, nA (i_32k_na) | 12.8 | 35.4 | 11.4 | 43.0 | |
| sa_offset | nominal offset, mV | 0.059 | -0.015 | -0.044 | 0.073 | |
| sa_band_offset | full threshold at VREF 0.6, 0.8, 1.0 V, mV | 38.3, 38.9, 38.6 | 39.6, 39.9, 39.1 | 31.7, 32.8, 32.7 | 40.1, 41.2, 41.4 | 31 to 42 (band_full_corners) |
| sa_band_offset | half threshold, mV | 7.01, 6.97, 6.62 | 7.40, 7.21, 6.66 | 6.00, 6.07, 5.80 | 7.40, 7.48, 7.21 | 5.1 to 8.4 (band_half_corners) |
| sa_band_offset | slowest band decision, ns | 18.6 | 17.7 | 15.1 | 8.0 | at most 20 |
| sa_band_offset | kickback, mV | 0.21 | 0.21 | 0.09 | 0.23 | within 0.5 |
| oneshot_block (2026-12-24) | on-time error at codes 4, 19, 40, % | 12.3, 13.6, 13.8 | -10.0, -10.2, -10.3 | -9.2, -10.2, -10.5 | 8.1, 10.9, 11.3 | within 15 |
| oneshot_block (2026-12-24) | idle, nA (i_off_na) | 1.23 | 3.26 | 0.89 | 4.06 | |
| zcd_block | trip, long phase and half pulse, mA | -1.11, 1.59 | 2.58, 1.89 | 0.13, 0.90 | 3.55, 0.97 | within 5 of zero |
| zcd_block | largest voltage on an sg13_lv pair, V (lv_max_v) | 1.155 | 1.148 | 1.167 | 1.408 | VDDL + 0.1 V |
| pacer_block | period, us (delay_us) | 1.651 | 1.202 | 1.303 | 1.658 | 1 to 2 |
| pacer_block | running, uA | 0.466 | 0.643 | 0.570 | 0.713 | at most 1 |
| lvshift_block | rise, fall, ns | 1.15, 0.83 | 1.55, 0.60 | 1.96, 0.83 | 0.73, 0.35 | at most 5 |
| lvshift_block | VIN current with IN high, nA | 77.5 | 0.10 | 0.05 | 56.9 | (below) |
| stage_block (2026-12-26) | dead time on, off, ns | 1.33, 1.46 | 2.46, 2.65 | 3.26, 3.52 | 1.00, 1.09 | 1 to 4 |
| stage_block (2026-12-26) | on-resistance, high and low side, ohm | 1.118, 0.334 | 1.338, 0.501 | 1.661, 0.484 | 0.755, 0.291 | 1.2, 0.4 at VIN 1.8 V, tt |
| apg_wake_forced | faults (wake_state_faults) | 0 | 0 | 0 | 0 | 0 |
| apg_clock_phase | faults and runts over 43 phases | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 |

The one-shot rows marked 2026-12-24 are from the same commands with its charging resistor 1.8% shorter (266 um of rppd), since with 271 um it ran 15.6% long at code 19 and 15.9% at code 40 at ss_hot_hivin (2026-12-23), over the block table's 15%; with 266 um the error is -2.9 to -1.7% at tt, 8.6 to 10.1% at ss_cold and -12.1 to -11.5% at ff_hot (`signoff sim signoff/huaca_rail.toml oneshot_block --corner NAME`, 2026-12-24, schematic), and every converter row was rerun with it in CI (README). The full thresholds at ss_fastrc (31.7 mV) sit at the bottom of band_full_corners, since bcs resistors and ss devices both shorten the full pulse there.

The detector's current above 30 nA at ff_hot_lowvin (66.5 nA) is leakage at 70 C; the quiescent row is judged at tt. The on-resistance target is at VIN 1.8 V and tt, and the crossings run at VIN 1.5 or 2.5 V. The stage_block rows marked 2026-12-26 are from the same commands with the high-side switch at half its width (7 mm), whose off current is the VIN share of idle and power-down current at 70 C; its target is 1.2 ohm since (1.152 ohm at tt, stage_block, 2026-12-26), against the 0.6 ohm of the first plan, and the dead time at ff_slowrc is 1.0014 ns against 1.02 before.

## Pulse path block bench

From `signoff sim bench/crossings.toml apg_block --corner NAME` (its limit raised to 60 minutes), 2026-12-23, schematic, with up to 12 runs sharing the machine. The band decisions hold far until the first pulse after 7.5 us and mid until the second, so the three pulses must take the full code (43), the half code (21) and the quarter code (10), each only after its band decision.

| corner | READY after the deciding comparison, ns | codes far, mid, near | band decision to HSON, ns | band after main, ns | paced period, ns |
|---|---|---|---|---|---|
| tt | 0.461 | 43, 21, 10 | 0.593 | 6.85 | 1,411 |
| ss_hot_hivin | 0.744 | 43, 21, 10 | 0.950 | 7.05 | 1,639 |
| ff_hot_lowvin | 0.453 | 43, 21, 10 | 0.595 | 6.90 | 1,207 |
| ss_fastrc | 0.752 | 43, 21, 10 | 0.958 | 7.18 | 1,307 |
| ff_slowrc | 0.314 | 43, 21, 10 | 0.413 | 6.69 | 1,657 |

PACERUN stays below 0.2 mV after power-down at every corner, and the one-shot never ran while pacing (osrun_pace_v at most 0.39 mV). The bench pairs the first pacer end after 2 us with the second paced comparison, so at ss_hot_hivin and ff_slowrc, where a pacer end from the wake burst falls 1 ns before the first paced comparison, end_compare_ns and run_low_ns read one period (1,640 and 1,647 ns, 1,658 and 1,663 ns) instead of the 0.7 and 6.2 ns they read at the other corners; that is the bench's pairing, not the path. Before the bench counted pulses, its far and mid windows were fixed in time and the first band pulse, which waits for a pacer end, fell outside them at all four crossing corners (design notes).

apg_wake_forced and apg_clock_phase counted no fault at the four crossing corners (table above), as at the sign-off corners (design notes, pulse path).

## Converter runs outside CI

| run | command | result |
|---|---|---|
| DVS held at 10 mA, VIN 1.5 V | `make dvfs-heavy` | had not finished after the bench's 90 minutes (2026-12-23, with up to 14 runs sharing the 8 cores); not recorded |
| the whole converter at 5 mA with bursts | `make bursts` | had not finished after 90 minutes (same day and load); not recorded |
| droop over 10 mismatch samples | `make droop-samples` (run as `signoff sim signoff/huaca_rail.toml droop --corner tt --samples 10 -j 11`, 2026-12-24, 11 runs sharing the 8 cores) | droop 49.85 to 55.44 mV (at most 100), guard band 22.54 to 25.99 mV (20 to 50), each sample trimmed and stepped on its own draw; the detector's trip after the step 29.87 to 34.75 mV; samples 1 to 5 gave the figures of the clean-clone CI run of c219945 to the last digit |
| reference step at ss, 70 C, VIN 2.5 V, VDDL 1.08 V, wcs passives, 10 uA | `make dvfs-hivin` | settle 2.69 us (at most 25), 4 full and 2 fine pulses, largest fine pulse of the finish 10.12 mV, 1,657 s of analysis; run as the CI row dvfs_settle_hivin in the clean-clone CI run of 2026-12-24 (469853a), before the row left CI (design notes) |
| the six dvfs runs of dvfs_settle | `make dvfs-corners` | not run with the 90-minute bench; in CI their runs stop at 1 minute (figures of the 40-minute runs in the README) |

The first two and the last stay in signoff/pending, and so does the fine pulse of the ss-at-70-C step, which is over the band budget (dvfs_band_budget). The escalation that brings the full code back after consecutive fired fine pulses is not built, so at 10 mA the fine pulses alone carry the load.
## Pacing timer

From `signoff sim ... pacer_block` at each corner, 2026-12-23. The target is a period of 1 to 2 us and at most 1 uA while running.

| corner | period, us | restart period, us | running, uA | idle, nA |
|---|---|---|---|---|
| tt | 1.402 | 1.396 | 0.645 | 0.081 |
| ss_cold | 1.713 | 1.702 | 0.482 | 0.016 |
| ff_hot | 1.243 | 1.244 | 0.824 | 1.483 |
| ss_hot_hivin | 1.651 | 1.639 | 0.466 | 0.040 |
| ff_hot_lowvin | 1.202 | 1.195 | 0.643 | 1.175 |
| ss_fastrc | 1.303 | 1.293 | 0.570 | 0.016 |
| ff_slowrc | 1.658 | 1.650 | 0.713 | 1.483 |

## Level shifter

From `signoff sim ... lvshift_block`, 2026-12-23. The shifter drives the low-side driver's input; the delay target is 5 ns.

| corner | VIN, V | rise, ns | fall, ns | VIN current with IN high, nA | with IN low, nA | OUT with VDDL at 0.5 V, V |
|---|---|---|---|---|---|---|
| tt | 1.8 | 1.18 | 0.51 | 0.310 | 0.0004 | 2.7e-10 |
| ss_cold | 1.5 | 1.96 | 0.83 | 0.055 | 0.054 | 1.0e-11 |
| ff_hot | 2.5 | 0.73 | 0.35 | 56.9 | 0.046 | 2.4e-8 |
| ss_hot_hivin | 2.5 | 1.15 | 0.83 | 77.5 | 0.0023 | 2.0e-9 |
| ff_hot_lowvin | 1.5 | 1.55 | 0.60 | 0.102 | 0.031 | 3.1e-8 |
| ss_fastrc | 1.5 | 1.96 | 0.83 | 0.055 | 0.054 | 1.0e-11 |
| ff_slowrc | 2.5 | 0.73 | 0.35 | 56.9 | 0.046 | 2.4e-8 |

The VIN current with IN high is the supply-loss reset stack fighting the set pull-down. Its gates sit on VDDL and see VIN - VDDL, which is 0.9 V where the stack must reset (VIN 1.5 V, VDDL 0.6 V) and 1.42 V where it should be off (VIN 2.5 V, VDDL 1.08 V), so no gate on VDDL separates the two cases, and a detector referred to VSS would need a standing pull-up on VIN larger than the fight. The stack stays. A shifter is on only during its switch's phase of a pulse, 2 x 10 uA / Ipk of the time at a 10 uA load (5.7e-4 at VIN 1.5 V, 3.5e-4 at 2.5 V, from the code table's peak currents), so the fight averages at most 0.027 nA (ss_hot_hivin), against the 10 uA efficiency's 0.75 uW of static power. With the stack removed in a scratch copy, OUT stayed at 2.5 V with VDDL low (ff_slowrc), so the stack is what resets it.
