# huaca-rail

huaca-rail is a buck-converter macro on IHP SG13G2 for the always-on domain of a low-power microcontroller. It holds a 0.6 to 1.0 V rail, set by the VREF pin, from a 1.5 to 2.5 V input, with an external 4.7 uH inductor and 470 nF capacitor, and aims at under 100 nA of quiescent current. Control is hybrid. In idle a 32.768 kHz clock paces strong-arm comparisons. A continuous-time load-transient detector arms an asynchronous pulse path of sg13g2 standard cells, which clocks the comparator again from each low-side turn-off edge, so pulses follow each other as fast as the power stage allows and fast tracking costs no standing bias.

Each pulse is one discontinuous-conduction cycle. A comparison that finds VOUT below VREF starts the RC one-shot, which holds the high side on for Ton. The low side then conducts until the zero-current comparator ends it, and that turn-off edge starts the next comparison. A decision that fires no pulse ends the burst, unless the arm latch is held (by the detector, DVS or wake), in which case a current-starved pacing timer of about 0.7 us runs and its end clocks the next comparison. The one-shot runs only for a real pulse. The control runs on VDDL (1.08 to 1.32 V) with sg13_lv devices and reaches the sg13_hv power stage through level shifters, so it works with VOUT at 0 V.

## Status

The first cut of every block is built as transistors and runs in its own block bench at the three corners. The whole converter does not yet simulate: most whole-circuit transients stop with "timestep too small" at an event in the pulse path, usually the reset release when BIAS_OK rises, and the few that pass it run into the 30-minute limit of a sign-off run before their window ends (doc/design-notes.md lists the attempts). Until it does, no converter row is measured, including `regulation_tt`, and each stands in signoff/pending with that reason.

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
| DVS | input | VDDL | up-tracking request, held while the rail must stay within 10 mV |
| TON[5:0] | input | VDDL | on-time code, Ton = (TON + 1) x 10 ns nominal |
| GTRIM[3:0] | input | VDDL | detector guard-band trim, the band grows with the code |
| READY | output | VDDL | VOUT has reached VREF since PD was released: the wake latch has cleared at the first decision that fired no pulse |
| MODE[1:0] | output | VDDL | 0 wake, 1 pfm, 2 load transient, 3 up-tracking, 0 in power-down. It leaves wake with READY and follows DVS and the detector through a two-stage CLK32K synchroniser |

## On-time code table

The code follows VIN and VREF only and is never chosen per corner. It aims at a peak inductor current of 35 mA at VIN 1.5 V rising linearly to 57 mA at 2.5 V:

TON = round(L x Ipk(VIN) / (VIN - VREF) / 10 ns) - 1, with Ipk(VIN) = 35 mA + 22 mA/V x (VIN - 1.5 V) and L = 4.7 uH.

| VIN \ VREF | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|
| 1.5 V | 17 | 23 | 32 |
| 1.8 V | 15 | 19 | 23 |
| 2.5 V | 13 | 15 | 17 |

Every bench computes its code from this table (bench/code_table.sp). The controller halves it (TON / 2) while the wake latch is set, and while DVS is high with the detector released. An asserted detector selects the full code at once while DVS is high, so full pulses carry a reference step to within the guard band and half pulses finish it.

## Results

Figures below come from the schematic (transistors, no layout yet): the rows from `signoff run signoff/huaca_rail.toml` and `signoff sim` of the same benches on 2026-12-21, the block figures from the block benches named, run the same day through `signoff sim` at each corner. "Not measured" rows have no figure because their run stops; signoff/pending gives each one's reason.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| quiescent | at most 100 nA | not measured | tt | transistors (idle) |
| powerdown | at most 30 nA | not measured | tt | transistors (powerdown) |
| efficiency_300u | at least 80% | not measured | all | transistors (load300) |
| droop | at most 100 mV | not measured | all | extracted core (droop) |
| droop_mismatch | at most 100 mV | not measured | tt, 5 samples | extracted core (droop) |
| guard_band | 20 to 50 mV | not measured | all | transistors (droop) |
| guard_band_mismatch | 20 to 50 mV | not measured | tt, 5 samples | transistors (droop) |
| dvfs_settle | at most 25 us | not measured | all | transistors (dvfs) |
| wakeup | at most 120 us | not built | all | model |
| efficiency_10u | at least 75% | not built | all | model |
| efficiency_mismatch | at least 80% | not measured | tt, 5 samples | transistors (load300) |
| regulation_tt | at most 2% | not measured | tt | transistors (load300) |
| regulation | at most 2% | not measured | all | transistors (load300) |
| regulation_mismatch | at most 2% | not measured | tt, 5 samples | transistors (load300) |
| bias_startup | at most 40 us | 19.8 (tt), 33.1 (ss_cold), 10.2 (ff_hot) | all | transistors (bias_start) |
| bias_loop | at most 0.7 | 0.354 (tt), 0.338 (ss_cold), 0.364 (ff_hot) | all | transistors (bias_loop) |
| model_agreement | at most 3 points | not built | all | model |
| mc_bench, mc_reset | 0 | not built | tt | logic |
| mc_route, mc_slack_slow, mc_slack_fast | 0 / at least 0 ns | not built | tt | flow |
| ripple (stretch) | at most 15 mV | not measured | tt | transistors (load300) |
| efficiency_1u (stretch) | at least 70% | not built | tt | model |

Block figures, schematic, from the block benches (make targets):

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| switch and driver leakage from VIN, nA (make leakage) | 0.78 | 0.24 | 81.3 | 10 (tt), 250 (ff_hot) |
| largest voltage on a zcd sg13_lv device, V (zcd_block) | 1.37 | 1.27 | 1.47 | no LX on lv devices |
| zcd trip current, mA (zcd_block) | 2.80 | -0.07 | 5.48 | within 5 mA of zero |

## Running it

signoff is the project's sign-off tool and must be installed (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list, which is the state today.

On a fresh machine with the tools and the kit:

- `make typical` builds the mode controller and runs every converter bench at the typical corner, printing its figures.
- `bash .ci/run` installs what the checks use, builds from source, prints signoff/pending, and runs the tests (`make test`: pytest, then `signoff run` on signoff/huaca_rail.toml).

A whole `bash .ci/run` on a clean clone took 46 minutes on 8 cores on 2026-12-21 and ended SIGNOFF OPEN with 20 pytest tests passed. Most of that time is whole-circuit runs that pass the reset release and then reach the 30-minute limit of a sign-off run, so no converter bench has a CPU time yet.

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
