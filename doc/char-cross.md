# Cross-checks of the characterised figures

signoff's `arcs` check re-simulates delays and slews at one grid point and its bends, pin capacitance, leakage, and energy at the first grid point only. The study in `studies/char_cross/` compares the other reported figures with decks of our own, at one point each, tightly enough to catch a factor of 2 or an exchanged edge or sense. The decks do not use `src/alduo/char`. They are hand-written (`energy.sp`, `states.sp`, `search.sp`, with the cell benches in `benches.sp`), run the extracted netlists in `build/extracted/` with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt` or `ss` on one thread, and read the Liberty through liberty-parser.

## Running it

From the repository root:

    .venv/bin/python studies/char_cross/run.py

The runner reads the corners from `signoff/alduo.limits.toml` and the Liberty and event files from `build/lib/`, writes one folder a deck under `build/char_cross/`, prints the table below and writes it to `build/char_cross/report.md`. It exits 0 when every check passes, 1 on a miss and 2 when it cannot run (a missing or garbled file, a failed deck, an edge that is not there). Four ngspice processes run, two at a time, in about 35 s. `tests/test_char_cross.py` runs the same decks once and takes about 35 s in all.

## Decks

| deck | corner | instances | input A | compared |
|---|---|---|---|---|
| energy.sp | tt, ss | fa_dd_1 and fa_sd_1 in their reference states at max_capacitance, buf_8 at 100 fF and 41.4 fF | 500 ps | event energy, C V^2 bookkeeping |
| states.sp | ss | fa_dd_1 in the four side states of B and CI, at max_capacitance | max_transition (1.5 ns) | slowest state, delay, slew, timing sense |
| search.sp | ss | fa_dd_1 on a ladder of eight loads, in the state of the worst S rise slew | 1.5 ns | load at which S reaches max_transition |

A and A_N are mirrored straight ramps whose 20-80% time is the index point, so both rails cross 50% together. Each instance has its own VPWR and VPB sources and fixed load capacitors on every output. Delays are taken from the 50% crossing of A in the raw file to the output's 50% crossing, slews between 20% and 80%. The time step is at most 5 ps, and a rerun of `states.sp` at 0.5 ps with reltol 1e-5 moved no delay by more than 0.1 ps.

The event energy is the integral of the VPWR and VPB power over the event's window, less the leakage read over the 0.5 ns before the window, less C V^2 for each output that rises in the deck. A window whose supply power at its end is still above leakage by more than 1% of the event is refused. The reference side state of each cell is read from the `*.events.json` beside the Liberty, and the outputs that switch and their edges are read from the deck. The Liberty figure is the sum of those outputs' `rise_power` or `fall_power` shares, related to A, at 500 ps and max_capacitance.

## Limits

| figure | limit |
|---|---|
| event energy | 10% of the deck's value |
| slew | 5% of the deck's value |
| delay of the slowest side state | 2 ps |
| slowest against the fastest side state | more than 2 ps apart |
| a swap of the rise and fall tables | the other edge's Liberty value lies more than the limit away |
| buf_8 supply energy per farad between its last two load points | within 0.1 V^2 of V^2 (rise) and of 0 (fall) |

## Results

The table is the runner's `report.md` for the Liberty and extracted netlists that `make lib` built on the tree of commit 34cdd65 with the fill cells merged, after the characteriser's PWL times were given 12 digits.

| check | deck | reference | difference | limit | result |
|---|---|---|---|---|---|
| tt fa_dd_1 A rise B=1 CI=0: event energy vs internal_power sum | 83.71 fJ | 83.84 fJ | +0.12 (+0.1%) | 10% | pass |
| tt fa_dd_1 A fall B=1 CI=0: event energy vs internal_power sum | 79.63 fJ | 79.27 fJ | -0.361 (-0.5%) | 10% | pass |
| tt fa_sd_1 A rise B=0 CI=1: event energy vs internal_power sum | 78.96 fJ | 79.04 fJ | +0.079 (+0.1%) | 10% | pass |
| tt fa_sd_1 A fall B=0 CI=1: event energy vs internal_power sum | 120.4 fJ | 120.4 fJ | -0.0101 (-0.0%) | 10% | pass |
| tt fa_sd_1 A rise event vs the fall sum (a swap would miss) | 78.96 fJ | 120.4 fJ | +41.4 (+52.4%) | >10% | pass |
| tt fa_sd_1 A fall event vs the rise sum (a swap would miss) | 120.4 fJ | 79.04 fJ | -41.3 (-34.3%) | >10% | pass |
| tt buf_8 A rise: event energy vs internal_power sum | 50.14 fJ | 49.49 fJ | -0.648 (-1.3%) | 10% | pass |
| tt buf_8 A fall: event energy vs internal_power sum | 73.97 fJ | 74.47 fJ | +0.501 (+0.7%) | 10% | pass |
| tt buf_8 A rise event vs the fall sum (a swap would miss) | 50.14 fJ | 74.47 fJ | +24.3 (+48.5%) | >10% | pass |
| tt buf_8 A fall event vs the rise sum (a swap would miss) | 73.97 fJ | 49.49 fJ | -24.5 (-33.1%) | >10% | pass |
| tt buf_8 supply energy per load, X rise, 41.4 to 100 fF, vs 1 V^2 | 3.249 fJ/fF | 3.24 fJ/fF | -0.00927 | 0.1 V^2 | pass |
| tt buf_8 supply energy per load, X fall, 41.4 to 100 fF, vs 0 V^2 | 0.02453 fJ/fF | 0 fJ/fF | -0.0245 | 0.1 V^2 | pass |
| ss fa_dd_1 A rise B=1 CI=0: event energy vs internal_power sum | 61.39 fJ | 61.12 fJ | -0.269 (-0.4%) | 10% | pass |
| ss fa_dd_1 A fall B=1 CI=0: event energy vs internal_power sum | 52.03 fJ | 51.61 fJ | -0.414 (-0.8%) | 10% | pass |
| ss fa_sd_1 A rise B=1 CI=0: event energy vs internal_power sum | 65.57 fJ | 65.35 fJ | -0.223 (-0.3%) | 10% | pass |
| ss fa_sd_1 A fall B=1 CI=0: event energy vs internal_power sum | 100.1 fJ | 99.16 fJ | -0.953 (-1.0%) | 10% | pass |
| ss fa_sd_1 A rise event vs the fall sum (a swap would miss) | 65.57 fJ | 99.16 fJ | +33.6 (+51.2%) | >10% | pass |
| ss fa_sd_1 A fall event vs the rise sum (a swap would miss) | 100.1 fJ | 65.35 fJ | -34.8 (-34.7%) | >10% | pass |
| ss buf_8 A rise: event energy vs internal_power sum | 36.5 fJ | 35.27 fJ | -1.23 (-3.4%) | 10% | pass |
| ss buf_8 A fall: event energy vs internal_power sum | 52.3 fJ | 52.04 fJ | -0.266 (-0.5%) | 10% | pass |
| ss buf_8 A rise event vs the fall sum (a swap would miss) | 36.5 fJ | 52.04 fJ | +15.5 (+42.6%) | >10% | pass |
| ss buf_8 A fall event vs the rise sum (a swap would miss) | 52.3 fJ | 35.27 fJ | -17 (-32.6%) | >10% | pass |
| ss buf_8 supply energy per load, X rise, 41.4 to 100 fF, vs 1 V^2 | 2.577 fJ/fF | 2.56 fJ/fF | -0.017 | 0.1 V^2 | pass |
| ss buf_8 supply energy per load, X fall, 41.4 to 100 fF, vs 0 V^2 | 0.02271 fJ/fF | 0 fJ/fF | -0.0227 | 0.1 V^2 | pass |
| ss fa_dd_1 A to S: timing_sense | non_unate | non_unate |  | equal | pass |
| ss fa_dd_1 A_N to S: timing_sense | non_unate | non_unate |  | equal | pass |
| ss fa_dd_1 A to CO: timing_sense | positive_unate | positive_unate |  | equal | pass |
| ss fa_dd_1 A_N to CO: timing_sense | negative_unate | negative_unate |  | equal | pass |
| ss fa_dd_1 A to S cell_rise at 1.5 ns, 20 fF vs slowest state (B,CI=11 A rise) | 1470 ps | 1469 ps | -0.772 | 2 ps | pass |
| ss fa_dd_1 A_N to S cell_rise at 1.5 ns, 20 fF vs slowest state (B,CI=11 A rise) | 1470 ps | 1469 ps | -0.772 | 2 ps | pass |
| ss fa_dd_1 A to S rise: slowest (B,CI=11 A rise) vs fastest (B,CI=01 A fall) | 1470 ps | 1451 ps | -18.3 | >2 ps | pass |
| ss fa_dd_1 A to S rise_transition at 1.5 ns, 20 fF (B,CI=11 A rise) | 0.3627 ns | 0.3628 ns | +0.000143 (+0.0%) | 5% | pass |
| ss fa_dd_1 A_N to S rise_transition at 1.5 ns, 20 fF (B,CI=11 A rise) | 0.3627 ns | 0.3628 ns | +0.000143 (+0.0%) | 5% | pass |
| ss fa_dd_1 A to S rise slew vs the fall_transition table (a swap would miss) | 0.3627 ns | 0.154 ns | -0.209 (-57.5%) | >5% | pass |
| ss fa_dd_1 S rise slew at 1.5 ns, 20 fF vs max_transition | 0.3627 ns | 1.5 ns | +1.14 | below | pass |
| ss fa_dd_1 A to S cell_fall at 1.5 ns, 20 fF vs slowest state (B,CI=10 A rise) | 1525 ps | 1525 ps | +0.373 | 2 ps | pass |
| ss fa_dd_1 A_N to S cell_fall at 1.5 ns, 20 fF vs slowest state (B,CI=10 A rise) | 1525 ps | 1525 ps | +0.373 | 2 ps | pass |
| ss fa_dd_1 A to S fall: slowest (B,CI=10 A rise) vs fastest (B,CI=01 A rise) | 1525 ps | 1484 ps | -41.3 | >2 ps | pass |
| ss fa_dd_1 A to S fall_transition at 1.5 ns, 20 fF (B,CI=10 A rise) | 0.1529 ns | 0.154 ns | +0.00102 (+0.7%) | 5% | pass |
| ss fa_dd_1 A_N to S fall_transition at 1.5 ns, 20 fF (B,CI=10 A rise) | 0.1529 ns | 0.154 ns | +0.00102 (+0.7%) | 5% | pass |
| ss fa_dd_1 A to S fall slew vs the rise_transition table (a swap would miss) | 0.1529 ns | 0.3628 ns | +0.21 (+137.2%) | >5% | pass |
| ss fa_dd_1 S fall slew at 1.5 ns, 20 fF vs max_transition | 0.1529 ns | 1.5 ns | +1.35 | below | pass |

The delays of the four side states at 1.5 ns and 20 fF (ss) were:

| S edge | B,CI=00 | B,CI=01 | B,CI=10 | B,CI=11 |
|---|---|---|---|---|
| rise | 1.4512 ns (A rise) | 1.4512 ns (A fall) | 1.4591 ns (A fall) | 1.4696 ns (A rise) |
| fall | 1.4937 ns (A fall) | 1.4837 ns (A rise) | 1.5250 ns (A rise) | 1.4863 ns (A fall) |

## Findings

- Energy agrees within 3.4% at both corners (buf_8's rise at ss is the largest difference). The C V^2 of the rising outputs is taken off as the convention says, and buf_8's supply energy grows by V^2 within 0.02 V^2 per farad of load on a rise, and by less than 0.03 V^2 on a fall.
- fa_dd_1's two reference events differ by 4.9% (tt) and 15.2% (ss), because every event of a dual-rail cell raises one rail of each pair and lowers the other, so the two events are near mirror images. A swap of its rise and fall power tables cannot be told at 10% at tt, and fa_sd_1 and buf_8 carry that check at both corners.
- The slews at max_capacitance and max_transition agree within 0.7%. With 1.5 ns inputs at ss, S's rising slew reaches 1.5 ns at 92.7 fF, 4.63 times max_capacitance. Its falling slew stays below 1.5 ns up to the ladder's last load (0.790 ns at 146.1 fF), so max_capacitance sits far from a slew limit.
- The Liberty names the slowest side state for both edges of S, within 0.8 ps, and the runner-up is 10 ps (rise) and 31 ps (fall) faster, so the 2 ps check can tell the states apart.
- A first run of this study found the characteriser's delays 3.3 to 3.5 ps short at this point. Its PWL sources wrote times with six significant digits, so in a walk of several microseconds the ramps' ends were rounded to 10 ps. The times now keep twelve digits, and the rows pass.

## What is not covered

- Energy is compared at one grid point (500 ps, max_capacitance) and for pin A only. Timing sense, the slowest side state and slew are compared for fa_dd_1 A and A_N at ss only, on S (and the sense also on CO).
- The slews of S_N, CO and CO_N, and tt timing, are not compared.
- Leakage and pin capacitance are left to signoff, which re-simulates them.
- The ladder's side state is the one with the worst S rise slew at 20 fF. The other states were not searched.
