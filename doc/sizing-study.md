# Sizing study: first runs

`alduo size CELL` sizes the restoring pfets of a CPL cell on its extracted netlist, edited by `alduo.size.edit` to the output stage and pull-up flavour of `sizing/restore.toml` and to each trial width. The bench is the spread deck of `alduo.spread.deck` (the events of `benches/events/CELL.toml`, one inverter driver a rail, 100 ps between a pair's rails, min_capacitance then the heavy load), run with the study header of `alduo.spread.study` and judged by `alduo.spread.post`. The runs below were made at commits 856637a (cplxor2_dd_1) and 7686140 (the adders), whose deck text is the same, on the least-size drawn cells (W 0.42 um, L 0.15 um, drawn output stage), edited. Figures, run folders and plots are in `build/sizing/` and are not committed.

## Steps

| step | corner | inputs | loads | passes when |
|---|---|---|---|---|
| reproduction | ss, no mismatch | straight 100 ps ramps | 5 fF | worst skew within 10% of issue 11's figure |
| base point | ss, no mismatch, one instance | 0.5 ns, then 0.4, 0.3, 0.2 ns where no width restores | min_capacitance and 20 fF | every restored node and output settles in the window (skew is not judged) |
| margin | tt and ss, 2 x 50 mismatch instances | the base point's transition, lowered to 0.4, 0.3, 0.2 ns where no width passes | min_capacitance and 20 fF | at least 99 of 100 instances good at each corner |
| max_transition | tt and ss at the chosen width | 0.5, 0.75, 1.0, 1.5 ns upward from the passing transition | min_capacitance and 20 fF | an input's own events good in 99 of 100 |
| max_capacitance | ss at the chosen width | each input at its ss max_transition | 20, 15, 10, 7.5, 5 fF | each output settles in 99 of 100 |

The base point is found by bisection on the 0.01 um grid between 0.42 and 2.1 um. Restore gets worse again at the widest pull-ups, because they fight the pass network longer (fa_dd_1 with 0.5 ns inputs: 1.171 ns at 1.12 um, 1.284 ns at 2.1 um), so the test is not monotonic over the whole range. Where 2.1 um fails, a scan in 0.1 um steps from 0.42 um finds a restoring width before the bisection, and a failing width between two restoring ones is refused. A restoring window narrower than the scan's step would be missed.

Margin steps are 0.105 um from the base point. The ss decks run first, and tt runs only where ss passes. With `--screen`, a step whose one instance without mismatch already misses at ss is judged failed without mismatch decks; the adders were run with it to keep their wall time near 40 minutes on one or two workers. A step past 2.1 um is refused.

## Results

No cell has a width that passes, so `sizing/restore.toml` keeps the least size and no limits were measured. Each cell's runs end at a different figure.

| cell | reproduction | base point | margin search | binding figure |
|---|---|---|---|---|
| cplxor2_dd_1 | 108.2 ps against 123 ps (-12.1%), the listed miss | 0.42 um at 0.5 ns (skew 180.0 ps, restore 0.873 ns) | every transition; ss passes from 0.945 um at 0.3 and 0.2 ns, tt never | rail skew after A moves, at tt |
| fa_dd_1 | 138.5 ps against 139 ps | none at 0.5, 0.4 or 0.3 ns; 0.51 um at 0.2 ns (skew 166.6 ps, restore 0.995 ns) | 0.2 ns, `--screen`; at most 77 of 100 at ss (1.14 um) | outputs settling at 20 fF |
| fa_sd_1 | 136.4 ps against 132 ps | none at any transition; least restore 1.062 ns (0.72 um, 0.2 ns) | not reached | outputs settling at 20 fF |

### cplxor2_dd_1

Good instances of 100 at ss / tt (tt runs only where ss passes):

| W um | 0.5 ns | 0.4 ns | 0.3 ns | 0.2 ns |
|---|---|---|---|---|
| 0.735 | 7 | 12 | 28 | 63 |
| 0.84 | 56 | 84 | 96 | 98 |
| 0.945 | 40 | 84 | 100 / 62 | 100 / 93 |
| 1.05 | 20 | 62 | 97 | 100 / 93 |
| 1.155 | 8 | 36 | 87 | 100 / 93 |
| 1.26 | 3 | 19 | 77 | 100 / 94 |
| 1.365 | 0 | 11 | 62 | 99 / 93 |
| 1.47 | 0 | 3 | 44 | 97 |
| 2.1 | 0 | 0 | 2 | 52 |

Widths of 0.42 to 0.63 um give at most 1 good instance at every transition, and the skew without mismatch has its least value between 0.84 and 1.155 um, rising again above it (0.2 ns: 158.4 ps at 0.42 um, 67.0 ps at 1.05 um, 97.9 ps at 2.1 um). At tt with 0.2 ns inputs the same instances miss at every width from 0.945 to 1.365 um (seed 1 instance 10, seed 2 instances 12, 24, 33, 34 and 41), nearly all on the rail skew of the first slot (A rises with B = 0, A leading, min load), at 120 ps (seed 1) and 145 ps (seed 2). Their skew does not change with the pull-up width. A is a pass input, so its rails reach X and X_N through the nfets, and the 100 ps between A and A_N at the pins (82 to 119 ps at tt, doc/spread-bench.md) goes through with the output stage's mismatch on top. The pull-up width cannot remove it.

The run took 7712 CPU s (128.5 CPU minutes) in 72.9 minutes of wall time on two workers, for 148 mismatch decks and 68 decks without mismatch.

### fa_dd_1

At 0.2 ns the steps from 0.51 to 0.825 um and from 1.875 um up were screened (their instance without mismatch misses skew below 0.93 um and restore above 1.77 um). The others gave 22, 60, 77, 76, 71, 68, 55, 48 and 38 good instances at ss from 0.93 to 1.77 um. Above 1.14 um the skew is inside the bound, and the misses are outputs settling after the window at 20 fF (at 1.455 um mostly S_N after B falls with A = 1, CI = 1, S after A falls with B = 1, CI = 0, and CO_N after A falls with B = 0, CI = 1). The run took 3564 CPU s in 61.6 minutes on one worker, for 18 mismatch decks and 76 without mismatch.

### fa_sd_1

No width restores at ss without mismatch even with 0.2 ns inputs, and the misses are outputs settling at 20 fF (1.02 um: CO_N at 1.072 ns and S at 1.065 ns after B falls with A = 1, CI = 0). A side run of the same deck with 10 fF instead of 20 fF, not made by the study, restored at 0.94 ns. The run took 460 CPU s in 7.7 minutes, for 72 decks without mismatch.

## Limits of these runs

- The cells are the least-size drawings with only the device lines edited, so the wiring of a redrawn cell will change the figures.
- Only tt and ss were judged (`--corners tt,ss`). The 15 make-spread points were not run.
- The adders were run with `--screen`, which judges a step without mismatch decks where the instance without mismatch misses.
- The heavy load of the base and margin steps is 20 fF. The adders do not settle inside the window at 20 fF with the spread deck's RC edges, so their sizing depends on where max_capacitance is set, which the study only measures after a width passes.
