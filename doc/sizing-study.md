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

# Sizing study: runs on the redrawn cells

The first runs showed that the output stages chosen in `doc/sizing-choices.md` cannot meet the bound under the bench's drive, and the stage study there (section on the spread bench's drive) then changed them. These runs sized the pull-ups of the cells drawn with the new output stages. Each was made in a scratch tree on the extraction of a drawing from that day's recipes, with `--screen --skip-reproduction` (the reproduction holds only for the earlier drawing). `sizing/restore.toml` was then written from each run's JSON report with `alduo size CELL --from-json FILE --write`, which runs no simulation and names the run in the family's notes.

## What the runs found

| | cplxor2_dd_1 | fa_dd_1 | fa_sd_1 |
|---|---|---|---|
| output stage n/p (um) | 0.65 / 1.68 | 0.65 / 1.68 in the run, 1.0 / 1.68 drawn | 1.5 / 2.1 |
| pass nfets (um) | 0.65 | 0.65 in the run, 0.5 drawn | 0.65 in the run, 0.5 drawn |
| input inverters (um) | | | 1.5 / 2.1 |
| heavy load of the search | 20 fF | 10 fF (`--heavy 10`) | 20 fF |
| base point at ss without mismatch | 0.42 um at 0.5 ns | 0.64 um at 0.5 ns | 0.71 um at 0.3 ns |
| width search inputs | 0.3 ns (`--transition 0.3`) | 0.3 ns | 0.3 ns |
| chosen width | 1.47 um (margin 1.05 um) | 1.48 um (margin 0.84 um) | 1.76 um (margin 1.05 um) |
| good of 100 at ss / tt | 100 / 100 | 100 / 100 | 99 / 100 |
| largest skew at ss / tt | 97.1 / 61.3 ps | 100.0 / 97.4 ps | 103.7 / 44.4 ps |
| max_transition tt (ns) | A 0.3, B 1.0 | A 0.5, B 0.5, CI 0.4 | A, B, CI 0.5 (not sought above) |
| max_transition ss (ns) | A 0.5, B 0.4 | A 0.5, B 0.5, CI 0.3 | A 0.3, B 0.3, CI 0.4 |
| max_capacitance | 20 fF | 7.5 fF (CO and S_N settled at 10 fF, CO_N and S at 7.5 fF) | 20 fF |
| CPU | 24.1 min | 65.6 min | 92.9 min (78.5 reused) |

- cplxor2_dd_1 was studied on its own drawing. Its tt limit on A (0.3 ns) comes from the rail skew of the pass input. With 100 ps between A and A_N, a node that starts to rise through its nfet before its complement falls can trip the output inverter early, and a few mismatch instances do so at tt (at 0.4 ns, 97 of 100 are good, at 0.5 ns 91). A lower output threshold makes this worse, which is why the stage went from 1.0/1.68 (78 and 88 good of 100 at tt with 0.3 ns, one deck each of seeds 1 and 2) to 0.65/1.68.
- The router could not draw fa_dd_1 with the 0.65/1.68 stage or with pass nfets of 0.5 um and more at that stage, and it could not draw either adder with pass nfets of 0.65 um. The drawn adders have pass nfets of 0.5 um, and fa_dd_1 keeps the 1.0/1.68 stage. A repeat of the fa_dd_1 search on its drawing stopped when a mismatch deck failed to converge (W 1.21 um, seed 1, timestep too small at 85.5 ns on the CI_N driver). A repeat of the fa_sd_1 search on its drawing found no width that restores at ss without mismatch with 0.5 ns or 0.4 ns inputs (best 1.019 ns at 0.4 ns and 10 fF) and was stopped. The table's figures for the adders are therefore those of the edited drawings, and each family's notes say so. The spread rows judge the drawn cells.
- max_capacitance is measured per output, and the table gives every output of a cell the least, because the event search and the bench put one load on every output.
- Only tt and ss were judged. The 15 make-spread points were not run with `--corners all`.

# Sizing study: runs on the drawn adders

The adders were redrawn so that the study could run on their own drawings. The router places pass nfets of 0.6 um in both adders (0.65 um still fails), and pull-ups in fingers of at most 0.7 um (fa_dd_1 with two fingers of 0.99 um did not route). fa_dd_1's output stage was chosen first from spread rows run with `signoff sim` on drawings with pull-ups of 1.48 um (scratch trees at 1788083, the committed event lists, good instances of 100 at tt / ss). The decks of the 0.84/2.1 and 1.0/2.1 rows were written from the Liberty of their own drawing, and that of the 0.84/1.68 row is the committed deck of 1788083 (CI at 0.3 ns).

| fa_dd_1 output stage n/p (um) | pass nfets (um) | tt | ss | misses |
|---|---|---|---|---|
| 1.0 / 1.68 | 0.5 | 85 | 22 | skew after CI at tt, outputs settling after B at ss (signoff run on 89136b1) |
| 0.84 / 1.68 | 0.6 | 91 | 94 | mostly skew after CI at min load, at both corners |
| 1.0 / 2.1 | 0.6 | 98 | 48 | skew at min load at ss |
| 0.84 / 2.1 | 0.6 | 98 | 5 | skew at min load at ss (up to 126 ps) |

A higher output threshold keeps CI's rail skew from passing straight through at tt, and at ss the same threshold waits for the pull-ups, so the skew at ss falls as the pull-ups widen. The study then sized fa_dd_1 with the 0.84/2.1 stage. fa_sd_1 with pass nfets of 0.6 um and pull-ups of 1.76 um gave 100 at tt and 84 at ss, every miss an output settling at 20 fF.

Both runs used `--screen --skip-reproduction --transition 0.3 --ladder-top 0.5 --heavy 10`, on the extraction of each drawing, with event lists written by `python -m alduo.spread.events` for that drawing.

| | fa_dd_1 | fa_sd_1 |
|---|---|---|
| output stage n/p (um) | 0.84 / 2.1 | 1.5 / 2.1 |
| base point at ss without mismatch | 0.93 um at 0.5 ns (skew 139.1 ps) | 1.42 um at 0.5 ns (skew 97.7 ps) |
| good of 100 at ss, step by step | 56, 74, 93, 98, 100 from 1.56 to 1.98 um (below 1.56 um screened) | 53, 83, 97, 100 from 1.42 to 1.735 um |
| chosen width | 1.98 um (margin 1.05 um) | 1.735 um (margin 0.315 um), drawn 1.74 um in three fingers of 0.58 um |
| good of 100 at ss / tt | 100 / 100 | 100 / 100 |
| largest skew at ss / tt | 98.8 / 51.1 ps | 98.4 / 39.2 ps |
| max_transition tt (ns) | 0.5 on every input (not sought above) | 0.5 on every input (not sought above) |
| max_transition ss (ns) | A 0.5, B 0.4, CI 0.5 | A 0.4, B 0.3, CI 0.4 |
| max_capacitance | 10 fF (the heavy load) | 10 fF (the heavy load) |
| CPU, wall | 56.3 CPU min, 26.5 min on 3 workers | 85.2 CPU min, 37.9 min on 2 workers |

The table's fa_sd family was written from its run's JSON report with `--from-json --write`. The cell was redrawn at 1.74 um, and `python -m alduo.spread.events` on the new drawing gave a different event list from the one the study had run, so the spread bench's moves between listed events differ too. The signoff run on the drawn cell gave 100 good at tt and 90 at ss (86 and 94), most misses rail skew at min load after CI falls with A = 1 and B = 0, one of those moves.

fa_dd_1 drawn with the study's 1.98 um, in three fingers of 0.66 um, grew from 27 to 34 sites, and its spread row (signoff run --only spec on that tree, with the event list of that drawing) gave 89 good at tt and 20 at ss. Nearly every miss was rail skew at min load after CI moves with A = 0 and B = 1, a state that the study's event list did not hold. Since the larger cell did no better, fa_dd_1 keeps its earlier drawing (pass nfets 0.5 um, pull-ups 1.48 um, stage 1.0/1.68 um) and its earlier family in the table.

- On the drawn fa_sd_1 and its new event list, decks of the study's runner at ss (seeds 1 and 2, 2.003 and 10 fF, pull-ups edited), run from a scratch script through `Study.trial` and `Runner.run` of `alduo.size.search` on the build of 751eb88 and not by a study run, gave 89, 94 and 94 good of 100 at 1.74, 1.845 and 1.95 um with the table's inputs (A and CI 0.4 ns, B 0.3 ns), where restores late past 1.0 ns appear from 1.845 um, and 95 and 99 at 1.74 and 1.845 um with every input at 0.3 ns. A study run on that event list would therefore choose about 1.85 um and 0.3 ns on every input at ss.
- A second fa_sd_1 run with `--heavy 15` chose 1.685 um with 99 of 100 good at ss, and gave every input 0.3 ns at ss (at 0.4 ns A had 74, B 83 and CI 97 good). It was stopped before its max_capacitance search. The `--heavy 10` run was taken because its width passed with 100 of 100 and its limits are wider, at the cost of max_capacitance.
- A run of fa_dd_1 with the 0.84/1.68 stage reached 20 of 100 at ss at 1.26 um and was stopped.
- The study judges the events of its own list and the moves between them. Where the drawing changes after the study, so do the list and the moves, and the spread row can miss where the study passed.
- Only tt and ss were judged, and the 15 make-spread points were not run.

# Sizing study: fa_sd_1 on its own event list

The study was run again on the drawn fa_sd_1 (pull-ups of 1.74 um, with the event list written for that drawing) with `alduo size fa_sd_1 --screen --skip-reproduction --transition 0.3 --ladder-top 0.5 --heavy 10 --jobs 2 --work build/sizing-r2` at 2c9a0b8. A first start of the same command was stopped by the kernel, which killed one ngspice run for lack of memory while other decks shared the machine, and the restart reused its finished decks.

With 0.5 ns inputs no width from 0.42 to 2.1 um restores inside the window at ss without mismatch. The latest restore falls to 1.013 ns at 1.72 um and rises again above it, so the base point was taken at 0.4 ns.

| step | result |
|---|---|
| base point at ss without mismatch | 1.04 um at 0.4 ns (skew 125.4 ps, restore 0.998 ns) |
| good of 100 at ss, 0.3 ns inputs | 1.145 and 1.25 um screened, then 18, 63, 81, 82, 96 and 99 from 1.355 to 1.88 um |
| chosen width | 1.88 um, margin 0.84 um, 100 of 100 good at tt |
| max_transition at tt | 0.5 ns on every input (not sought above) |
| max_transition at ss | A 0.3, B 0.3, CI 0.4 ns (at 0.4 ns A 96, B 91, CI 99; at 0.5 ns A 17, B 36, CI 98) |
| max_capacitance | 10 fF, every output settling in 100 of 100 |
| cost | 89.5 CPU min (35.5 of them in decks reused from the stopped start), 27.6 min wall on 2 workers |

1.88 um splits on the 5 nm grid only into four fingers of 0.47 um, and that drawing grew the cell from 51 to 54 sites (24.84 um). `drawable` now rounds up within the least finger count, so the table gives 1.89 um, three fingers of 0.63 um, and the cell keeps its 51 sites. The plot of the run is `doc/sizing/fa_sd_1.png`, copied from `build/sizing-r2/`.

Spread rows of fa_sd_1 with `signoff sim` (good of 100 in each sample; the event list written for each drawing):

| pull-ups (um) | ss inputs (ns) | ss | tt | tree |
|---|---|---|---|---|
| 1.845 | 0.3 on every input | 100, 100 (skew_p99_ps 91.7, 90.0) | 100, 100 | scratch tree at 2c9a0b8 |
| 1.89 | 0.3 on every input | 98, 100 (96.7, 100.1) | 100, 100 | scratch tree at 2c9a0b8 |
| 1.95 | 0.3 on every input | 100, 100 (88.0, 90.3) | 100, 100 | scratch tree at 2c9a0b8 |
| 1.89 | A 0.3, B 0.3, CI 0.4 (the table) | 98, 100 (skew_p99_ps 102.5, 98.6) | 100, 100 | the committed cell (e6f7e30) |

The committed cell meets its row at 0.99, the least that passes. The one missed instance (seed 1, instance 26) has CO/CO_N at 105.1 ps after CI falls with A = 1 and B = 0, a move between listed events, as in the misses of the 1.74 um cell. The three widths differ less than the event lists written for their drawings, so the width alone does not order them.

# fa_dd_1: B's edge at ss

fa_dd_1's misses at ss are outputs settling late at max_capacitance after B moves at its 0.5 ns limit. With B and B_N set to 0.3 ns at ss in a scratch tree (the Liberty and the event list rebuilt from an edited table, not a study run), the row gave 90 and 86 good at ss (from 16 and 28) and 86 and 80 at tt. The deck drives each pin at its least max_transition over both corners, so B ran at 0.3 ns at tt as well, and the event list was written again. The misses left at ss are restores of KX after A rises with B = 1 and CI = 0, and skews of 100 to 103 ps after A or CI moves. At tt they are rail skews after CI moves and after A falls with B = 1 and CI = 0 with A_N leading, where CO/CO_N reaches 291 to 385 ps. CI already runs at 0.3 ns at both corners for the same reason, so setting its tt limit to 0.3 ns gave the same deck and the same figures. Neither change was kept, since the table is written by the study, and the cell stays open.

# Pass inputs and the input skew

The spread bench drives each dual-rail input with 100 ps between its rails, the bound itself. A pass input takes each rail straight to a pass node, so the output pair sees about the same 100 ps, less or more the difference between the rising and the falling path. When the rising rail leads, the output of the rising pass node switches first and the skew is 100 ps less that difference. When the falling rail leads, the other pass node waits for its own rail unless its pull-up wins against the pass nfet, and the skew is 100 ps plus the difference. The cell stays inside the bound only where the two paths are nearly equal at every corner and under mismatch. cplxor2_dd_1's misses at tt are of this kind (A falls with B = 1, A_N leading, 111.1 ps), as are fa_dd_1's after CI moves.

An output stage with a higher threshold (0.5/1.68 um against 0.65/1.68 um, with 1.47 um pull-ups, scratch tree at 2c9a0b8) moved cplxor2_dd_1 to 100 and 100 good at tt (skew_p99_ps 84.0 and 84.4) and to 58 and 62 at ss (123.4 and 124.5 ps). With 2.0 um pull-ups on the same stage it gave 98 and 100 at tt (one miss at 150.8 ps, A falling with A_N leading) and 98 and 98 at ss (misses at max load after B moves). Neither was kept.

# The lightest load of cplxor2_dd and fa_dd

The table's min_capacitance of cplxor2_dd and fa_dd (2.297 fF at tt, 2.254 fF at ss) had been read from the Liberty of the drawings that their study runs used. The committed Liberty's lightest dual-rail input is now fa_dd_1's B_N, at 2.031 and 2.003 fF, which fa_sd's family already gave. The Liberty and the spread benches take the table's value, so the rows of cplxor2_dd_1 and fa_dd_1 ran at a load about 12% heavier than the lightest one that the library can put on them. With the table edited to 2.031 and 2.003 fF in a scratch tree at 21a4fe1 (Liberty, event list and deck rebuilt), cplxor2_dd_1's row gave 0.99 at tt (0.98 and 1.00) and 0.98 at ss (0.96 and 1.00), against 0.99 and 1.00 at the heavier load.

cplxor2_dd was then sized again on that tree with `alduo size cplxor2_dd_1 --screen --skip-reproduction --transition 0.3 --jobs 3` (29.0 CPU min, 14.0 min wall on 3 workers) and written with `--from-json --write`.

| step | result |
|---|---|
| base point at ss without mismatch | 0.42 um at 0.5 ns (skew 228.3 ps, restore 0.830 ns) |
| good of 100 at ss, 0.3 ns inputs | 0.42 to 1.155 um screened, then 56, 86 and 100 from 1.26 to 1.47 um |
| chosen width | 1.47 um (as before), margin 1.05 um, 99 of 100 good at tt (one miss at 118.0 ps) |
| max_transition at tt | A 0.3 ns (0.4 ns: 92), B 1.0 ns (1.5 ns: 71) |
| max_transition at ss | A 0.5 ns (0.75 ns: 78), B 0.3 ns (0.4 ns: 98, 0.5 ns: 96) |
| max_capacitance | 20 fF, both outputs settling in 100 of 100 |

Only B's limit at ss moved (0.4 to 0.3 ns). With the new table, cplxor2_dd_1's row (`signoff sim` on the tree of bb04479) gave 0.99 at tt (0.98 and 1.00, skew_p99_ps 97.3 and 102.0) and 1.00 at ss (96.6 and 97.8). fa_dd was not run again, and `test_min_capacitance_is_the_lightest_dual_rail_input` lists it as a miss. The plot of the run is `doc/sizing/cplxor2_dd_1.png`, copied from `build/sizing-x/`.

# buf_8's first stage

buf_8 has no restoring pull-up, and its inputs keep the Liberty's max_transition of 1.5 ns. With the first stage at 0.9/1.4 um (two fingers each) only 55 of 100 instances were good at ss, every miss XB restoring or X settling late after A falls. Spread rows run with `signoff sim` on redrawn cells (scratch tree at 1788083, good of 100 at ss; tt was 100 in every run):

| first stage n/p (um, two fingers) | ss | misses |
|---|---|---|
| 0.9 / 1.4 | 55 | XB restore after A falls (signoff run on 89136b1) |
| 0.65 / 1.4 | 62 | XB restore after A falls, up to 1.039 ns |
| 0.5 / 1.8 | 87 | X settling after A rises at 100 fF |
| 0.65 / 2.0 | 100 | none (largest restore 0.922 ns) |

The slow falling input leaves the pfet of the first stage weakly on for most of the edge, so its width sets XB's restore, and a narrower nfet alone helps little. buf_8 is drawn with 0.65/2.0 um. The 2.0 um pfet fingers cannot share a diffusion column with the 1.4 um fingers of the output stage (licon.2 and poly.4 in DRC), so the output stage starts three columns further on and the cell grows from 10 to 12 sites (25.02 to 30.03 um2). The signoff run on the 12-site cell gave 100 of 100 at tt and ss (largest restore at ss 0.950 ns).
