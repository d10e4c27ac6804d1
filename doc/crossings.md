# Crossings

The sign-off corners pair the slow process with the cold end and the low supplies, and the fast process with the hot end and the high supplies. Each block's shortest bench was also run once, outside CI, where the ranges cross. The corners are in bench/crossings.toml, and `make crossings` runs every block bench at them (`signoff sim bench/crossings.toml BENCH --corner NAME`).

| corner | process | res, cap, hbt | VDDL | VIN | temperature |
|---|---|---|---|---|---|
| ss_hot_hivin | ss | wcs | 1.08 | 2.5 | 70 |
| ff_hot_lowvin | ff | bcs | 1.08 | 1.5 | 70 |
| ss_fastrc | ss | bcs | 1.08 | 1.5 | 0 |
| ff_slowrc | ff | wcs | 1.32 | 2.5 | 70 |

All figures below are from the schematic.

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

## Pulse path

apg_wake_forced and apg_clock_phase counted no fault at the four crossing corners, as at the sign-off corners (design notes, pulse path).
