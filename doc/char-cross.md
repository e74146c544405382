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

The table is the runner's `report.md` for the Liberty and extracted netlists in `build/`. A rerun of `alduo lib --corners ss --cells alduo__fa_dd_1` at this commit gave every timing and power table of fa_dd_1 in `build/lib` unchanged.

| check | deck | reference | difference | limit | result |
|---|---|---|---|---|---|
| tt fa_dd_1 A rise B=0 CI=1: event energy vs internal_power sum | 84.4 fJ | 84.33 fJ | -0.0749 (-0.1%) | 10% | pass |
| tt fa_dd_1 A fall B=0 CI=1: event energy vs internal_power sum | 79.2 fJ | 79.3 fJ | +0.102 (+0.1%) | 10% | pass |
| tt fa_sd_1 A rise B=1 CI=0: event energy vs internal_power sum | 88.38 fJ | 88.61 fJ | +0.225 (+0.3%) | 10% | pass |
| tt fa_sd_1 A fall B=1 CI=0: event energy vs internal_power sum | 144.1 fJ | 143.4 fJ | -0.691 (-0.5%) | 10% | pass |
| tt fa_sd_1 A rise event vs the fall sum (a swap would miss) | 88.38 fJ | 143.4 fJ | +55 (+62.2%) | >10% | pass |
| tt fa_sd_1 A fall event vs the rise sum (a swap would miss) | 144.1 fJ | 88.61 fJ | -55.5 (-38.5%) | >10% | pass |
| tt buf_8 A rise: event energy vs internal_power sum | 50.14 fJ | 49.2 fJ | -0.935 (-1.9%) | 10% | pass |
| tt buf_8 A fall: event energy vs internal_power sum | 73.97 fJ | 74.45 fJ | +0.483 (+0.7%) | 10% | pass |
| tt buf_8 A rise event vs the fall sum (a swap would miss) | 50.14 fJ | 74.45 fJ | +24.3 (+48.5%) | >10% | pass |
| tt buf_8 A fall event vs the rise sum (a swap would miss) | 73.97 fJ | 49.2 fJ | -24.8 (-33.5%) | >10% | pass |
| tt buf_8 supply energy per load, X rise, 41.4 to 100 fF, vs 1 V^2 | 3.249 fJ/fF | 3.24 fJ/fF | -0.00927 | 0.1 V^2 | pass |
| tt buf_8 supply energy per load, X fall, 41.4 to 100 fF, vs 0 V^2 | 0.02453 fJ/fF | 0 fJ/fF | -0.0245 | 0.1 V^2 | pass |
| ss fa_dd_1 A rise B=0 CI=1: event energy vs internal_power sum | 56.26 fJ | 55.81 fJ | -0.457 (-0.8%) | 10% | pass |
| ss fa_dd_1 A fall B=0 CI=1: event energy vs internal_power sum | 57.67 fJ | 57.35 fJ | -0.319 (-0.6%) | 10% | pass |
| ss fa_sd_1 A rise B=0 CI=1: event energy vs internal_power sum | 53.06 fJ | 52.69 fJ | -0.364 (-0.7%) | 10% | pass |
| ss fa_sd_1 A fall B=0 CI=1: event energy vs internal_power sum | 90.3 fJ | 89.65 fJ | -0.654 (-0.7%) | 10% | pass |
| ss fa_sd_1 A rise event vs the fall sum (a swap would miss) | 53.06 fJ | 89.65 fJ | +36.6 (+69.0%) | >10% | pass |
| ss fa_sd_1 A fall event vs the rise sum (a swap would miss) | 90.3 fJ | 52.69 fJ | -37.6 (-41.6%) | >10% | pass |
| ss buf_8 A rise: event energy vs internal_power sum | 36.5 fJ | 35.36 fJ | -1.13 (-3.1%) | 10% | pass |
| ss buf_8 A fall: event energy vs internal_power sum | 52.3 fJ | 52.09 fJ | -0.209 (-0.4%) | 10% | pass |
| ss buf_8 A rise event vs the fall sum (a swap would miss) | 36.5 fJ | 52.09 fJ | +15.6 (+42.7%) | >10% | pass |
| ss buf_8 A fall event vs the rise sum (a swap would miss) | 52.3 fJ | 35.36 fJ | -16.9 (-32.4%) | >10% | pass |
| ss buf_8 supply energy per load, X rise, 41.4 to 100 fF, vs 1 V^2 | 2.577 fJ/fF | 2.56 fJ/fF | -0.017 | 0.1 V^2 | pass |
| ss buf_8 supply energy per load, X fall, 41.4 to 100 fF, vs 0 V^2 | 0.02271 fJ/fF | 0 fJ/fF | -0.0227 | 0.1 V^2 | pass |
| ss fa_dd_1 A to S: timing_sense | non_unate | non_unate |  | equal | pass |
| ss fa_dd_1 A_N to S: timing_sense | non_unate | non_unate |  | equal | pass |
| ss fa_dd_1 A to CO: timing_sense | positive_unate | positive_unate |  | equal | pass |
| ss fa_dd_1 A_N to CO: timing_sense | negative_unate | negative_unate |  | equal | pass |
| ss fa_dd_1 A to S cell_rise at 1.5 ns, 20 fF vs slowest state (B,CI=01 A fall) | 1472 ps | 1469 ps | -3.54 | 2 ps | MISS |
| ss fa_dd_1 A_N to S cell_rise at 1.5 ns, 20 fF vs slowest state (B,CI=01 A fall) | 1472 ps | 1469 ps | -3.54 | 2 ps | MISS |
| ss fa_dd_1 A to S rise: slowest (B,CI=01 A fall) vs fastest (B,CI=10 A fall) | 1472 ps | 1448 ps | -23.7 | >2 ps | pass |
| ss fa_dd_1 A to S rise_transition at 1.5 ns, 20 fF (B,CI=01 A fall) | 0.3507 ns | 0.3508 ns | +0.000132 (+0.0%) | 5% | pass |
| ss fa_dd_1 A_N to S rise_transition at 1.5 ns, 20 fF (B,CI=01 A fall) | 0.3507 ns | 0.3508 ns | +0.000132 (+0.0%) | 5% | pass |
| ss fa_dd_1 A to S rise slew vs the fall_transition table (a swap would miss) | 0.3507 ns | 0.1514 ns | -0.199 (-56.8%) | >5% | pass |
| ss fa_dd_1 S rise slew at 1.5 ns, 20 fF vs max_transition | 0.3507 ns | 1.5 ns | +1.15 | below | pass |
| ss fa_dd_1 A to S cell_fall at 1.5 ns, 20 fF vs slowest state (B,CI=00 A fall) | 1506 ps | 1503 ps | -3.26 | 2 ps | MISS |
| ss fa_dd_1 A_N to S cell_fall at 1.5 ns, 20 fF vs slowest state (B,CI=00 A fall) | 1506 ps | 1503 ps | -3.26 | 2 ps | MISS |
| ss fa_dd_1 A to S fall: slowest (B,CI=00 A fall) vs fastest (B,CI=11 A fall) | 1506 ps | 1494 ps | -12.3 | >2 ps | pass |
| ss fa_dd_1 A to S fall_transition at 1.5 ns, 20 fF (B,CI=00 A fall) | 0.1503 ns | 0.1514 ns | +0.00108 (+0.7%) | 5% | pass |
| ss fa_dd_1 A_N to S fall_transition at 1.5 ns, 20 fF (B,CI=00 A fall) | 0.1503 ns | 0.1514 ns | +0.00108 (+0.7%) | 5% | pass |
| ss fa_dd_1 A to S fall slew vs the rise_transition table (a swap would miss) | 0.1503 ns | 0.3508 ns | +0.2 (+133.4%) | >5% | pass |
| ss fa_dd_1 S fall slew at 1.5 ns, 20 fF vs max_transition | 0.1503 ns | 1.5 ns | +1.35 | below | pass |

The delays of the four side states at 1.5 ns and 20 fF (ss) were:

| S edge | B,CI=00 | B,CI=01 | B,CI=10 | B,CI=11 |
|---|---|---|---|---|
| rise | 1.4578 ns (A rise) | 1.4721 ns (A fall) | 1.4483 ns (A fall) | 1.4642 ns (A rise) |
| fall | 1.5065 ns (A fall) | 1.4991 ns (A rise) | 1.4992 ns (A rise) | 1.4942 ns (A fall) |

## Findings

- Energy agrees within 3.1% at both corners. The C V^2 of the rising outputs is taken off as the convention says, and the buf_8 supply energy grows by 1.003 V^2 (tt) and 1.007 V^2 (ss) per farad of load on a rise and by less than 0.01 V^2 on a fall.
- fa_dd_1's two reference events differ by only 2.4% (ss) and 6.2% (tt), because every event of a dual-rail cell raises one rail of each pair and lowers the other, so the two events are near mirror images. A swap of its rise and fall power tables therefore cannot be seen at 10%, and fa_sd_1 (39% to 69% apart) and buf_8 (32% to 49%) carry that check.
- The slews at max_capacitance and max_transition agree within 0.7%. With 1.5 ns inputs at ss, S's rising slew reaches 1.5 ns at 93.5 fF, 4.67 times max_capacitance (the ladder read 1.376 ns at 85.6 fF and 1.536 ns at 95.8 fF). Its falling slew stays below 1.5 ns up to the ladder's last load (0.807 ns at 150.8 fF), so max_capacitance sits far from a slew limit.
- The Liberty names the right slowest side state for both edges of S, and the runner-up is 7 ps or more faster on either edge, so the 2 ps check can tell the states apart. The Liberty's delays are still 3.5 ps (rise) and 3.3 ps (fall) short of the deck's, and these four rows stay open.

## The open delay rows

The characteriser writes the times of its PWL sources with six significant digits (`pwl()` in `src/alduo/char/spice.py`). The fa_dd_1 grid deck at ss runs for 5.56 us, so late events have their ramp ends rounded to 10 ps. Both ends of the 1.5 ns, 20 fF events of A sit 3.33 ps early, while the delays are measured from the unrounded time, which matches the 3.3 to 3.5 ps seen here. A two-state walk of the same events through `alduo.char.engine`, which ends before 40 ns, gave 1.4719 ns for S rising in B,CI=01, against 1.4721 ns from `states.sp`. Computed from the walk's schedule, the rounding moves an input's 50% time by up to 3.3 ps and changes the length of a 10 ps ramp by up to 40%. The fix belongs in the characteriser. These runs were made once to find the cause and are not part of the study.

## What is not covered

- Energy is compared at one grid point (500 ps, max_capacitance) and for pin A only. Timing sense, the slowest side state and slew are compared for fa_dd_1 A and A_N at ss only, on S (and the sense also on CO).
- The slews of S_N, CO and CO_N, and tt timing, are not compared.
- Leakage and pin capacitance are left to signoff, which re-simulates them.
- The ladder's side state is the one with the worst S rise slew at 20 fF. The other states differ from it by less than 0.4% there and were not searched.
