# huaca-rail

huaca-rail is a buck-converter macro on IHP SG13G2 for the always-on domain of a low-power microcontroller. It holds a 0.6 to 1.0 V rail, set by the VREF pin, from a 1.5 to 2.5 V input, with an external 4.7 uH inductor and 470 nF capacitor, and aims at under 100 nA of quiescent current. Control is hybrid. In idle a 32.768 kHz clock paces strong-arm comparisons. A continuous-time load-transient detector arms an asynchronous pulse path of sg13g2 standard cells, which clocks the comparator again from each low-side turn-off edge, so pulses follow each other as fast as the power stage allows and fast tracking costs no standing bias.

Each pulse is one discontinuous-conduction cycle. A comparison that finds VOUT below VREF starts the RC one-shot, which holds the high side on for Ton. The low side then conducts until the zero-current comparator ends it, and that turn-off edge starts the next comparison. A decision that fires no pulse ends the burst, unless the arm latch is held (by the detector, DVS or wake), in which case a current-starved pacing timer of 1.2 to 1.7 us runs and its end clocks the next comparison. The one-shot runs only for a real pulse. The control runs on VDDL (1.08 to 1.32 V) with sg13_lv devices and reaches the sg13_hv power stage through level shifters, so it works with VOUT at 0 V.

## Status

Every block is built as transistors, and the whole converter simulates through its events with a bench-side step governor (bench/governor.sp, doc/design-notes.md). While DVS is high each pulse is chosen inside the comparison it follows by two band comparators. The droop bench trims and steps one mismatch draw in one deck. dvfs at ss_cold does not finish within 80 minutes, nor within 180 with 9 to 12 runs sharing the 8 cores, since the band comparators came in, because the step finishes with many fine pulses, each a governed pulse, and to keep CI within its time CI stops every dvfs run at 1 minute (none finished within 20 either) and the reference step at ss, 70 C and VIN 2.5 V runs outside it. dvfs_settle stays in signoff/pending with its figures at tt and ff_hot from earlier runs, beside the band-comparator sigma rows, the quiescent row at 70 C, the runs outside CI that have not finished, the CPU targets, and the rows of the model, the logic benches and the flow that are not built yet. doc/crossings.md holds the block benches at the crossing corners.

## Block diagram

```
            VDDL domain (sg13_lv)                                VIN domain (sg13_hv)
 VREF ──┬──────────────┐
        │          ┌───┴─────┐ CMP,DONE ┌─────────┐ HSON   ┌─────────┐  ┌────────┐  ┌─────────┐
 VOUT ──┼─────────►│ sa_comp ├─────────►│         ├───────►│ lvshift ├─►│ hs_drv ├─►│         │
        │          └───▲─────┘          │   apg   │ LSON   ├─────────┤  ├────────┤  │ pswitch ├── LX ── L ── VOUT
        │      CMPCLK ─┘ ◄──────────────┤ (cells) ├───────►│ lvshift ├─►│ ls_drv ├─►│         │             │
        │          ┌─────────┐   DET    │         │◄─ ZCD ─┴─────────┘  └────────┘  └────┬────┘             C
        └─────────►│  ctdet  ├─────────►│         │◄──────────────── zcd ◄──── LX ───────┘                 │
         GTRIM ───►└────▲────┘          └─┬──▲──▲─┘                                                      VSS
                   ┌────┴────┐  OSRUN     │  │  │ OSEND    ┌─────────┐
        PD ───────►│  bias   │ BIAS_OK ──►│  │  └──────────┤ oneshot │◄── CODE (from mc)
                   └─────────┘            └──┼────────────►│ rsil,   │
 CLK32K, DVS, TON ──► mc (SystemVerilog) ────┘ CODE, READY  │ cmim    │
                                                            └─────────┘
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.5 to 2.5 V | power-stage input |
| VDDL | supply | 1.08 to 1.32 V | control supply |
| VSS | ground | 0 V | power and control ground |
| LX | output | 0 to VIN | switch node, to the inductor |
| VOUT | input | 0 to 1.0 V | output sense |
| VREF | input | 0.6 to 1.0 V | target voltage |
| CLK32K | input | VDDL | 32.768 kHz pacing clock |
| PD | input | VDDL | power-down, high active |
| DVS | input | VDDL | up-tracking request, held while the rail must stay within 10 mV. The band holds for loads up to C (10 mV - 3 sigma) / T_pace = 470 nF x (10 - 4.1) mV / 1.71 us, about 1.6 mA; above that the rail regulates within 2% of VREF outside the band |
| TON[5:0] | input | VDDL | on-time code, Ton = (TON + 1) x 10 ns nominal |
| GTRIM[3:0] | input | VDDL | detector guard-band trim, the band grows with the code |
| READY | output | VDDL | VOUT has reached VREF since PD was released: the wake latch has cleared at the first decision that fired no pulse |
| MODE[1:0] | output | VDDL | 0 wake, 1 pfm, 2 load transient, 3 up-tracking, 0 in power-down. It leaves wake with READY and follows DVS and the detector through a two-stage CLK32K synchroniser whose second stage the state register reads, so it reports up-tracking 61 to 92 us (three CLK32K edges) after DVS rises, and load transient as long after DET |

## On-time code table

The code follows VIN and VREF only and is never chosen per corner. It aims at a peak inductor current of 35 mA at VIN 1.5 V rising linearly to 57 mA at 2.5 V:

TON = round(L x Ipk(VIN) / (VIN - VREF) / 10 ns) - 1, with Ipk(VIN) = 35 mA + 22 mA/V x (VIN - 1.5 V) and L = 4.7 uH.

| VIN \ VREF | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|
| 1.5 V | 17 | 23 | 32 |
| 1.8 V | 15 | 19 | 23 |
| 2.5 V | 13 | 15 | 17 |

Every bench computes its code from this table (bench/code_table.sp). The controller halves it (TON / 2) while the wake latch is set.

While DVS is high each pulse takes its code from the comparison it follows. Two band comparators (cir/sa_band.sp) are clocked with the main comparator and compare VOUT with VREF less a designed offset: the full code fires only below the full threshold (28 mV or more below VREF at 3 sigma, so that the largest full pulse of the table, 38 mV at ss, 70 C and VIN 2.5 V, lands at most 10 mV above VREF), TON / 2 below the half threshold, and TON / 4 nearest VREF. The pulse starts only once all three have decided. Inside the band the main comparator's offset at 3 sigma (5 mV, row comparator_offset) plus the largest quarter pulse (about 4.5 mV at VIN 2.5 V and VREF 0.6 V) stays within 10 mV.

## Results

Figures below come from the schematic (transistors, no layout yet), where a row names no other run. Each row's figures are from the clean-clone `.ci/run` of d44603d on 2026-12-26, the first with the high-side switch at half its width, where a row names no other run.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| quiescent | at most 100 nA | 78.87 at 27 C, VDDL 1.2 V, VIN 1.8 V; 184.85 at 70 C, VDDL 1.32 V, VIN 2.5 V, missed (row quiescent_hot) | tt | transistors (idle) |
| powerdown | at most 30 nA | 4.07 at 27 C, VDDL 1.2 V, VIN 1.8 V; 28.86 at 70 C, VDDL 1.32 V, VIN 2.5 V (row powerdown_hot) | tt | transistors (powerdown) |
| quiescent_hot | at most 100 nA | 184.85, missed (10.76 from VIN, 174.08 from VDDL); pending | tt at 70 C | transistors (idle) |
| powerdown_hot | at most 30 nA | 28.86 (10.88 from VIN, 17.98 from VDDL) | tt at 70 C | transistors (powerdown) |
| efficiency_300u | at least 80% | 88.96 (tt), 88.94 (ss_cold), 86.40 (ff_hot) | all | transistors (load300) |
| droop | at most 100 mV | 50.99 (tt), 55.60 (ss_cold), 56.55 (ff_hot) | all | transistors (droop) |
| droop_mismatch | at most 100 mV | 49.64 to 51.71, each sample trimmed on its own draw | tt, 5 samples | transistors (droop) |
| guard_band | 20 to 50 mV | 24.45 (tt), 24.09 (ss_cold), 28.81 (ff_hot) | all | transistors (droop) |
| guard_band_mismatch | 20 to 50 mV | 24.02 to 25.99 | tt, 5 samples | transistors (droop) |
| dvfs_settle | at most 25 us | not measured in CI, which stops every dvfs run at 1 minute. 10 uA: 5.53 (tt), 4.28 (ff_hot) in the clean-clone CI run of 469853a, whose dvfs runs had 40 minutes; 300 uA: 4.00 (ff_hot, 2,512 s of analysis, CI run of 4a2821d) and 5.66 (tt, scratch run of 2026-12-23); ss_cold has not finished within 80 minutes, nor within 180 with 9 to 12 runs sharing the 8 cores (dvfs_long with 180 minutes in a scratch copy, 2026-12-24), so the row is pending | all | transistors (dvfs) |
| wakeup | at most 120 us | not built | all | model |
| efficiency_10u | at least 75% | not built | all | model |
| efficiency_mismatch | at least 80% | 88.82 to 88.98 | tt, 5 samples | transistors (load300) |
| regulation_tt | at most 2% | 0.120 (0.6 V), 0.109 (0.8 V), 0.151 (1.0 V) | tt | transistors (load300) |
| regulation | at most 2% | tt as above; ss_cold 1.135, 0.811, 0.512; ff_hot 0.078, 0.087, 0.080 | all | transistors (load300) |
| regulation_mismatch | at most 2% | 0.108 to 0.198 | tt, 5 samples | transistors (load300) |
| wake_ready (project row): PD release to READY, rail at 0.98 x VREF, no load | at most 120 us | 15.70 (tt), 27.92 (ss_cold), 8.91 (ff_hot); wake-up from VOUT 0 V (row wakeup) is not measured on transistors | all | transistors (wake) |
| droop_ready (project row): a 10 uA to 5 mA step 1.9 us after READY | at most 100 mV | 36.16 (tt), 40.57 (ss_cold), 35.39 (ff_hot); the detector trips 3.40, 3.80 and 3.33 us after the step | all | transistors (ready_step) |
| dvfs_settle_hivin (make dvfs-hivin, outside CI) | at most 25 us | 2.69, as a CI row in the clean-clone CI run of 469853a | ss at 70 C, VIN 2.5 V | transistors (dvfs) |
| comparator_offset (project row) | within 5 mV at 3 sigma | -4.11 to +4.00, mean and 3 sigma | tt, 30 samples | transistors (sa_offset) |
| bias_startup | at most 40 us | 10.17 to 33.12 (ss_cold worst) | all | transistors (bias_start) |
| bias_loop | at most 0.7 | 0.338 to 0.364 (ff_hot worst) | all | transistors (bias_loop) |
| model_agreement | at most 3 points | not built | all | model |
| mc_bench, mc_reset | 0 | not built | tt | logic |
| mc_route, mc_slack_slow, mc_slack_fast | 0 / at least 0 ns | not built | tt | flow |
| ripple (stretch) | at most 15 mV | 21.81 over three CLK32K periods, missed; the rail also walks between periods, and where a comparison fires two pulses in a row the peak to peak is larger | tt | transistors (load300) |
| efficiency_1u (stretch) | at least 70% | not built | tt | model |

Block figures, schematic, from `signoff sim` of the block benches on 2026-12-22, or on the date a row names:

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| switch and driver leakage from VIN, nA (leakage, 2026-12-26, with the high-side switch at half its width) | 0.41 | 0.0069 | 42.95 | 10 (tt), 250 (ff_hot) |
| control static current, all blocks, nA (leakage, 2026-12-26, with the half-area mask capacitor) | 43.2 | 20.9 | 424.4 | |
| pacer idle, nA (leakage, 2026-12-23) | 0.079 | 0.0097 | 1.483 | |
| one-shot idle, nA (leakage, with the 271 um charging resistor) | 0.22 | 0.03 | 3.39 | 10 at ff_hot |
| zcd idle, nA (leakage) | 0.40 | 0.06 | 5.24 | 10 at ff_hot |
| largest voltage on a zcd sg13_lv device pair, V (zcd_block) | 1.272 | 1.166 | 1.408 | VDDL + 0.1 V |
| zcd trip current, long low-side phase, mA (zcd_block) | 1.91 | -0.61 | 4.40 | within 5 mA of zero |
| zcd trip current, half pulse of 12.6 mA, mA (zcd_block) | 1.26 | -1.16 | 2.68 | within 2 mA late |
| one-shot on-time error at codes 4, 19, 40, % (oneshot_block, 2026-12-24) | -2.9 to -1.7 | 8.6 to 10.1 | -12.1 to -11.5 | within 15 |
| pacer period, us (pacer_block, 2026-12-23) | 1.402 | 1.713 | 1.243 | 1 to 2 |
| pacer current while running, uA (pacer_block, 2026-12-23) | 0.645 | 0.482 | 0.824 | at most 1 |
| READY after the decision that fires no pulse, ns (apg_block) | 0.47 | 0.77 | 0.32 | |

The pulse path's cells (302.5 nA, measured with the path held in reset) and the detector (50.2 nA) lead the control's static current at ff_hot. At typical transistors, 70 C, VDDL 1.32 V and VIN 2.5 V (the conditions of quiescent_hot) the same bench gives 101.0 nA of control static current, the pulse path 49.8, the detector 30.3, the reference 11.6 and the three comparators 6.6 nA, and 10.8 nA from VIN with the high-side switch at half its width (20.5 before). The idle deck there, split block by block in a scratch copy over two CLK32K periods before the switch changed, drew 67.4 nA in the pulse path's cells and 47.5 nA in the mode controller, some 115 nA of logic leakage and the charge of the clocked comparisons, more than the row allows by itself; the three attempts at it and the analysis are in doc/design-notes.md (quiescent and power-down current at 70 C). The high-side switch has half the width of the first plan, 1.15 ohm at tt, because its off current, channel leakage, was the VIN share of idle and power-down current at 70 C (19.5 of 20.5 nA). The leakage figures are from the leakage bench of 2026-12-26 (`make leakage`, and `signoff sim signoff/huaca_rail.toml leakage --corner tt --at temp=70 --at vdd=1.32 --at vin=2.5`); the other figures of its rows did not move. The zcd figures are from zcd_block after the half-pulse repair.

## Running it

signoff is the project's sign-off tool and must be installed (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, which is the state today.

On a fresh machine with the tools and the kit:

- `make typical` builds the mode controller and runs every converter bench at the typical corner, printing its figures.
- `bash .ci/run` installs what the checks use, builds from source, prints signoff/pending, and runs the tests (`make test`: pytest, then `signoff run` on signoff/huaca_rail.toml).

A whole `bash .ci/run` on a clean clone of d44603d (8 cores, 2026-12-26 from 14:15, with one scratch leakage run beside it for its first 20 minutes) took 76.0 minutes (4,558 s) and ended SIGNOFF OPEN, exit 0, with pytest's 59 tests passed and every failing row on signoff/pending; its runs took some 560 run-minutes. One on a clean clone of d3b2497 (8 cores, 2026-12-26 from 05:40, with one scratch run beside it for its first 1.3 minutes) took 73.1 minutes (4,385 s) and ended SIGNOFF OPEN, exit 0, with pytest's 59 tests passed and every failing row on signoff/pending. Its runs took some 570 run-minutes: droop 196 (8 runs, 19 to 30 minutes each), load300 138 (14 runs), sa_band_offset 45, powerdown 43, wake 39, ready_step 38, idle 35 and apg_clock_phase 26; the project rows start once every locked run has started, and ready_step at ss_cold, started at 54.5 minutes, ended last. On 2026-12-25 this machine took about twice as long for the same runs (droop 389, load300 265, powerdown 87, idle 72 and wake 70 run-minutes), when a clean clone of 8eeba74 (not in the history; 7f3cd27 has its decks), which has the same decks less the mask capacitor and with ready_step stopped at 1 minute, took 134.2 minutes (some 1,020 run-minutes); a CI run on such a day would not end within 120 minutes, and the CI runs of 0cdd75f and 838cb0e (2026-12-25, not in the history) did not end within the landing machine's 120. CI stops the dvfs runs at 1 minute, the droop and ready_step runs end 10.2 us after the step, the load300 runs above VDDL 1.1 V at their window's close (124.3 us), and each comparator trial at its decision; where a run's time goes, the changes tried and not taken, and the earlier CI runs are in doc/design-notes.md (CI time). The targets at tt were load300 8, dvfs 20 and droop 12 CPU minutes, and CI 60 minutes; all four are missed (bench_cpu_time in signoff/pending).

`make dvfs-hivin` and `make dvfs-corners` run the dvfs deck with 90 minutes a run (bench dvfs_long), and `make typical` runs it at 10 and 300 uA.

Other targets: `make leakage` (static current of every control block and of the switches at every corner), `make zcd-lv` (zero-current comparator at VIN 2.5 V and ff_hot), `make wake` (the wake deck at every corner).

## Layout of the repository

| folder | holds |
|---|---|
| cir/ | one subcircuit a file, and the top level huaca_rail.sp |
| rtl/ | the mode controller |
| bench/ | ngspice decks, the board, the pin drivers, the code table, the step governor, the droop command bench |
| bench/blocks/ | block benches run by make targets |
| flow/ | the controller's synthesis script |
| signoff/ | the configuration, the limits copy, pending |
| tools/ | measurement and netlist scripts, tested in tests/ |
| doc/ | design review and design notes |
