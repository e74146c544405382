# Output stage and pull-up flavour per cell

The restoring pfets and the output inverters of each CPL cell are chosen together, because the pull-up sets how late the falling output rail is at light load and the output stage sets how late the rising rail is at heavy load. These notes record, for cplxor2_dd_1, fa_dd_1 and fa_sd_1, the output stage and pull-up flavour that keep the rail skew under `skew_bound_ps` (100 ps) and the restore inside `restore_window_ns` (1 ns) over the whole load range, at ss without mismatch. The sizing study that follows sizes the pull-up width under mismatch from this starting point. Neither `sizing/restore.toml` nor the cells were changed here.

## Bench

Every figure comes from an edited copy of the cell's extracted netlist (`build/extracted/CELL.spice`). `alduo.size.edit` finds the devices by their nets in the cell's circuit, never by line. The restoring pfets are the pfets from VPWR whose drain is a restored node and whose gate is that node's complement, and the output stage is every device on an output. A netlist in which any of them is missing, doubled or of the wrong kind is refused, and so is any line that the editor cannot read. A resized device keeps its diffusion length, so its drain and source areas scale with the width. Every wiring capacitor is kept, so a redrawn cell will differ from these figures.

The bench (`alduo.size.bench`) runs every single-pair transition of the truth table in one walk per condition, with the deck writer and walk of `alduo.char` and the figures of the spread event search.

| item | value |
|---|---|
| corner | ss of `signoff/alduo.limits.toml`: 1.60 V, -40 C, no mismatch |
| inputs | straight ramps, the transition being the 20-80% time; both rails of a pair move together |
| load | one capacitor on every output |
| rail skew | time between the 50% crossings of a pair's rails; a rail that does not cross is a miss |
| restore time | from the input's 50% crossing until every restored node that ends high is above 0.9 VDD and every output is within 10% of its rail |
| event window | the ramp plus 3 ns; a node that has not settled by then is a miss |

## Reproduction run

`python -m alduo.size.reproduce` measures the worst skew of each cell with the least pull-ups (W 0.42 um, L 0.15 um, standard Vt), 100 ps ramps and 5 fF on every output, and compares it with the figure of issue 11. It fails unless each is within 10%. At commit eccdb52 it gave the following (26.8 CPU s of ngspice).

| cell | worst skew | issue 11 | difference | worst event |
|---|---|---|---|---|
| cplxor2_dd_1 | 108.2 ps | 123 ps | -12.1%, miss | B fall with A = 0, X |
| fa_dd_1 | 138.5 ps | 139 ps | -0.4% | B rise with A = 1, CI = 0, CO |
| fa_sd_1 | 136.4 ps | 132 ps | +3.4% | CI fall with A = 0, B = 1, CO |

The adders reproduce, and cplxor2_dd_1 misses by 2 percentage points. We looked for the cause without changing the bench.

- The issue's figures were entered in the review table at commit f88b764, before the cells were re-routed for pin access (75bb7cf). We drew the cells from the source of f88b764, extracted them with `signoff extract signoff/alduo.toml` in that copy of the tree, and passed them to the same command with `--extracted`. The adders then gave 138.9 ps and 131.6 ps, within 0.3% of their figures, so the bench matches the conditions of the earlier measurement. cplxor2_dd_1 gave 98.2 ps, further from 123 ps, and today's extraction adds 10 ps to it.
- The gdstk drawing of today's cells extracts to the same devices and gives the same three figures.
- A side run of cplxor2_dd_1 with the bench's functions, not committed as a command, gave 113.9, 108.4, 92.9 and 52.1 ps at 1.742, 5, 10 and 20 fF with 100 ps ramps, and 107.1 ps at 5 fF with a 100 ps full ramp (60 ps from 20% to 80%). No load or ramp convention near the issue's conditions gives 123 ps. With 500 ps ramps it gave 149.5 ps at 5 fF, above the 123 ps that the architecture gives as the largest over both ramps.

We found no cause for the cplxor2_dd_1 figure, which was measured on a netlist that we cannot rebuild. The miss stays listed as an expected failure in `tests/test_size_study.py`. Since the same bench reproduces both adders on the extraction of the time, we trust the sweep below, and we note that cplxor2_dd_1's figures may differ from the earlier tool's by about 10%.

## Design-choice sweep

`python -m alduo.size.sweep --jobs 3` ran at commit eccdb52 and took 5485 CPU s of ngspice (35 minutes on three cores). It writes `build/sizing/sweep.md`, `sweep.tsv` (every condition of every choice, with the event and node behind each worst figure), `sweep.json` and the plot `sweep.png`. Each cell was run at its Liberty min_capacitance (1.742 fF) and max_capacitance (20 fF), with 100 ps and 500 ps ramps, for pull-up widths of 0.42, 0.55, 0.63, 0.84, 1.05 and 1.26 um in pfet_01v8 and pfet_01v8_hvt (L 0.15 um), and for six output stages.

| stage | nfet um | pfet um | purpose |
|---|---|---|---|
| drawn | 0.65 | 0.84 (1.0 in cplxor2_dd_1) | today's cells |
| low | 1.0 | 0.55 | lower switching threshold, as in issue 11 |
| strong | 1.0 | 1.26 | the drawn ratio, half as wide again |
| strong-n | 1.3 | 0.84 | lower threshold with the drawn pfet |
| strong-p | 1.0 | 1.68 | twice the drawn pfet |
| strongest | 1.3 | 1.68 | both |

The last two stages were added after the first four-stage run showed that the adders' restore at 20 fF is set by the rising output, which only the pfet of the output stage speeds up.

A choice passes when its worst skew and worst restore over the four conditions are inside both limits. Its margin is the lesser of the bound less the worst skew and the window less the worst restore, both in ps, because mismatch moves both figures by delays of similar size. The sweep names the passing choice with the most margin. Energy is the supply energy of one event at tt (1.80 V, 25 C), the mean over every event of the walk with 100 ps ramps and 5 fF. Leakage is the mean over every input state at tt.

### What moves the figures

- Wider pull-ups cut the light-load skew on every stage. With the drawn stage, fa_dd_1 goes from 150 ps at 0.42 um to 71 ps at 0.84 um.
- With the drawn stage, the skew at 20 fF grows again beyond 0.55 um (fa_dd_1 from 30 ps at 0.55 um to 104 ps at 1.26 um), because the rising rail becomes the late one. fa_dd_1's restore stays at 1.23 to 1.28 ns and fa_sd_1's at 1.37 to 1.41 ns, set by a rising output at 20 fF after 500 ps ramps.
- The low-threshold stage removes much of the light-load skew (fa_dd_1 93 ps at 0.42 um) but gives 184 to 349 ps at 20 fF and a restore of 1.3 to 1.9 ns, which agrees with issue 11.
- A wider pfet in the output stage is what brings the adders' heavy-load restore down. With pull-ups of 0.84 um and wider, fa_dd_1's goes from 1.23 ns (drawn) to 1.05 ns (strong) and 0.96 to 0.98 ns (strong-p and strongest).
- hvt pull-ups need about 1.5 times the width of standard-Vt ones for the same skew (fa_dd_1 with the drawn stage, 77 ps at 0.84 um standard-Vt and 81 ps at 1.26 um hvt).
- The skew of the adders hardly depends on the ramp, while cplxor2_dd_1's grows from 114 ps to 156 ps between 100 ps and 500 ps ramps at the least size.

### cplxor2_dd_1

Worst skew (ps) / worst restore (ns) over both loads and both ramps; * passes both limits.

| output stage n/p um | pull-up | 0.42 | 0.55 | 0.63 | 0.84 | 1.05 | 1.26 |
|---|---|---|---|---|---|---|---|
| drawn 0.65/1 | svt | 156 / 0.79 | 133 / 0.79 | 112 / 0.79 | 82 / 0.80 * | 66 / 0.80 * | 68 / 0.80 * |
| drawn 0.65/1 | hvt | 213 / 0.79 | 196 / 0.79 | 168 / 0.79 | 128 / 0.79 | 106 / 0.80 | 90 / 0.80 * |
| low 1/0.55 | svt | 253 / 1.30 | 273 / 1.30 | 291 / 1.30 | 317 / 1.30 | 332 / 1.31 | 341 / 1.31 |
| low 1/0.55 | hvt | 209 / 1.30 | 222 / 1.30 | 245 / 1.30 | 279 / 1.30 | 297 / 1.31 | 310 / 1.31 |
| strong 1/1.26 | svt | 158 / 0.70 | 134 / 0.70 | 113 / 0.70 | 82 / 0.71 * | 66 / 0.71 * | 55 / 0.71 * |
| strong 1/1.26 | hvt | 216 / 0.71 | 198 / 0.70 | 170 / 0.70 | 129 / 0.70 | 106 / 0.71 | 91 / 0.71 * |
| strong-n 1.3/0.84 | svt | 123 / 0.91 | 100 / 0.91 * | 116 / 0.91 | 142 / 0.91 | 157 / 0.91 | 167 / 0.92 |
| strong-n 1.3/0.84 | hvt | 177 / 0.90 | 161 / 0.91 | 134 / 0.91 | 103 / 0.91 | 122 / 0.91 | 135 / 0.91 |
| strong-p 1/1.68 | svt | 176 / 0.64 | 151 / 0.61 | 129 / 0.61 | 96 / 0.62 * | 79 / 0.62 * | 67 / 0.62 * |
| strong-p 1/1.68 | hvt | 235 / 0.73 | 217 / 0.69 | 188 / 0.65 | 145 / 0.62 | 121 / 0.62 | 105 / 0.62 |
| strongest 1.3/1.68 | svt | 168 / 0.66 | 143 / 0.62 | 121 / 0.62 | 89 / 0.62 * | 72 / 0.63 * | 60 / 0.63 * |
| strongest 1.3/1.68 | hvt | 225 / 0.76 | 207 / 0.72 | 179 / 0.66 | 137 / 0.62 | 114 / 0.62 | 98 / 0.63 * |

| row | choice | 100 ps, 1.742 fF | 500 ps, 1.742 fF | 100 ps, 20 fF | 500 ps, 20 fF | skew margin | window margin | energy at tt | leakage at tt |
|---|---|---|---|---|---|---|---|---|---|
| before | drawn stage, svt 0.42 | 114 / 0.36 | 156 / 0.57 | 52 / 0.58 | 93 / 0.79 | -56 ps | 210 ps | 39.8 fJ | 550 pW |
| most margin | strong stage, svt 1.26 | 43 / 0.24 | 55 / 0.45 | 48 / 0.50 | 55 / 0.71 | 45 ps | 289 ps | 50.8 fJ (+28%) | 1113 pW (2.0x) |
| best hvt | drawn stage, hvt 1.26 | 67 / 0.25 | 90 / 0.47 | 33 / 0.58 | 28 / 0.80 | 10 ps | 201 ps | 44.2 fJ (+11%) | 530 pW (0.96x) |

### fa_dd_1

| output stage n/p um | pull-up | 0.42 | 0.55 | 0.63 | 0.84 | 1.05 | 1.26 |
|---|---|---|---|---|---|---|---|
| drawn 0.65/0.84 | svt | 150 / 1.28 | 124 / 1.26 | 102 / 1.25 | 77 / 1.23 | 93 / 1.23 | 104 / 1.24 |
| drawn 0.65/0.84 | hvt | 217 / 1.33 | 195 / 1.32 | 162 / 1.29 | 118 / 1.25 | 95 / 1.24 | 81 / 1.23 |
| low 1/0.55 | svt | 236 / 1.70 | 258 / 1.68 | 279 / 1.67 | 310 / 1.66 | 327 / 1.66 | 338 / 1.67 |
| low 1/0.55 | hvt | 184 / 1.76 | 198 / 1.74 | 224 / 1.71 | 266 / 1.67 | 289 / 1.66 | 305 / 1.66 |
| strong 1/1.26 | svt | 166 / 1.10 | 137 / 1.08 | 114 / 1.07 | 82 / 1.05 | 66 / 1.05 | 55 / 1.06 |
| strong 1/1.26 | hvt | 237 / 1.28 | 214 / 1.21 | 178 / 1.11 | 131 / 1.07 | 108 / 1.06 | 93 / 1.05 |
| strong-n 1.3/0.84 | svt | 128 / 1.31 | 100 / 1.29 | 105 / 1.27 | 132 / 1.26 | 148 / 1.26 | 160 / 1.27 |
| strong-n 1.3/0.84 | hvt | 195 / 1.36 | 173 / 1.35 | 140 / 1.32 | 95 / 1.28 | 109 / 1.26 | 124 / 1.26 |
| strong-p 1/1.68 | svt | 185 / 1.12 | 155 / 1.04 | 131 / 0.99 | 98 / 0.96 * | 81 / 0.97 * | 69 / 0.97 * |
| strong-p 1/1.68 | hvt | 260 / 1.30 | 235 / 1.24 | 198 / 1.12 | 149 / 1.00 | 124 / 0.97 | 109 / 0.96 |
| strongest 1.3/1.68 | svt | 177 / 1.14 | 147 / 1.05 | 123 / 0.99 | 90 / 0.97 * | 73 / 0.97 * | 62 / 0.98 * |
| strongest 1.3/1.68 | hvt | 250 / 1.33 | 226 / 1.26 | 189 / 1.15 | 141 / 0.99 | 117 / 0.98 | 101 / 0.97 |

| row | choice | 100 ps, 1.742 fF | 500 ps, 1.742 fF | 100 ps, 20 fF | 500 ps, 20 fF | skew margin | window margin | energy at tt | leakage at tt |
|---|---|---|---|---|---|---|---|---|---|
| before | drawn stage, svt 0.42 | 150 / 0.80 | 150 / 1.03 | 60 / 1.05 | 60 / 1.28 | -50 ps | -278 ps | 78.7 fJ | 891 pW |
| most margin | strong-p stage, svt 1.26 | 69 / 0.57 | 69 / 0.81 | 20 / 0.73 | 20 / 0.97 | 31 ps | 27 ps | 106.4 fJ (+35%) | 2919 pW (3.3x) |
| best hvt, fails | strongest stage, hvt 1.26 | 101 / 0.65 | 101 / 0.88 | 46 / 0.74 | 46 / 0.97 | -1 ps | 28 ps | 100.1 fJ (+27%) | 1293 pW (1.5x) |

### fa_sd_1

| output stage n/p um | pull-up | 0.42 | 0.55 | 0.63 | 0.84 | 1.05 | 1.26 |
|---|---|---|---|---|---|---|---|
| drawn 0.65/0.84 | svt | 155 / 1.41 | 127 / 1.40 | 106 / 1.38 | 88 / 1.37 | 106 / 1.38 | 118 / 1.39 |
| drawn 0.65/0.84 | hvt | 225 / 1.47 | 204 / 1.45 | 173 / 1.42 | 129 / 1.39 | 108 / 1.38 | 93 / 1.38 |
| low 1/0.55 | svt | 248 / 1.84 | 271 / 1.82 | 292 / 1.81 | 321 / 1.79 | 338 / 1.79 | 349 / 1.80 |
| low 1/0.55 | hvt | 191 / 1.89 | 208 / 1.88 | 236 / 1.85 | 276 / 1.81 | 297 / 1.80 | 312 / 1.80 |
| strong 1/1.26 | svt | 174 / 1.24 | 145 / 1.22 | 121 / 1.21 | 90 / 1.20 | 72 / 1.21 | 63 / 1.22 |
| strong 1/1.26 | hvt | 249 / 1.34 | 228 / 1.28 | 196 / 1.24 | 152 / 1.22 | 130 / 1.21 | 114 / 1.21 |
| strong-n 1.3/0.84 | svt | 133 / 1.45 | 105 / 1.43 | 113 / 1.41 | 145 / 1.41 | 163 / 1.41 | 176 / 1.42 |
| strong-n 1.3/0.84 | hvt | 204 / 1.50 | 183 / 1.48 | 150 / 1.45 | 107 / 1.42 | 117 / 1.41 | 132 / 1.41 |
| strong-p 1/1.68 | svt | 196 / 1.19 | 167 / 1.14 | 142 / 1.13 | 107 / 1.12 | 88 / 1.13 | 76 / 1.14 |
| strong-p 1/1.68 | hvt | 273 / 1.37 | 252 / 1.31 | 219 / 1.22 | 174 / 1.13 | 151 / 1.13 | 135 / 1.13 |
| strongest 1.3/1.68 | svt | 187 / 1.22 | 158 / 1.15 | 133 / 1.14 | 99 / 1.13 | 80 / 1.14 | 69 / 1.15 |
| strongest 1.3/1.68 | hvt | 264 / 1.40 | 242 / 1.34 | 210 / 1.24 | 166 / 1.14 | 143 / 1.14 | 127 / 1.14 |

| row | choice | 100 ps, 1.742 fF | 500 ps, 1.742 fF | 100 ps, 20 fF | 500 ps, 20 fF | skew margin | window margin | energy at tt | leakage at tt |
|---|---|---|---|---|---|---|---|---|---|
| before | drawn stage, svt 0.42 | 155 / 0.91 | 155 / 1.11 | 58 / 1.21 | 56 / 1.41 | -55 ps | -413 ps | 99.5 fJ | 1471 pW |
| closest, fails | strong-p stage, svt 0.84 | 107 / 0.80 | 106 / 0.99 | 63 / 0.92 | 59 / 1.12 | -7 ps | -119 ps | 123.6 fJ (+24%) | 3005 pW (2.0x) |
| best hvt, fails | strong-p stage, hvt 1.05 | 151 / 0.83 | 149 / 1.03 | 96 / 0.92 | 90 / 1.13 | -51 ps | -125 ps | 120.6 fJ (+21%) | 1873 pW (1.3x) |

No choice of fa_sd_1 passes. Its restore with 500 ps ramps at 20 fF is 1.12 ns at best, and in every strong-p and strongest choice it is set by S_N after B falls with A = 1 and CI = 1. That path runs through the cell's own B inverter (0.65/0.84 um), which this sweep does not change. With the strong-p stage and 1.05 um standard-Vt pull-ups every other figure passes (skew 88 ps at most, restore 0.97 ns with 500 ps ramps at 1.742 fF and 0.92 ns with 100 ps ramps at 20 fF).

## Choices

| cell | output stage | pull-up flavour | width in the sweep | skew and window margin before | after |
|---|---|---|---|---|---|
| cplxor2_dd_1 | strong, 1.0/1.26 um | standard Vt | 1.26 um (passes from 0.84 um) | -56 ps, 210 ps | 45 ps, 289 ps |
| fa_dd_1 | strong-p, 1.0/1.68 um | standard Vt | 1.26 um (passes from 0.84 um) | -50 ps, -278 ps | 31 ps, 27 ps |
| fa_sd_1 | strong-p, 1.0/1.68 um | standard Vt | none passes; 1.05 um misses only the window at 500 ps and 20 fF | -55 ps, -413 ps | 12 ps, -127 ps |

- **cplxor2_dd_1.** The strong stage with standard-Vt pull-ups leaves the most margin. The drawn stage also passes from 0.84 um standard-Vt, and with 1.26 um hvt pull-ups it passes at 11% more energy and no more leakage, but with 10 ps of skew margin, which mismatch is likely to take (fa_dd_1 went from 63 ps to 75 ps over 100 samples in issue 11).
- **fa_dd_1.** Only the stages with a 1.68 um pfet meet the window at 20 fF after 500 ps ramps, and their window margin is 18 to 37 ps. hvt pull-ups miss the bound by 1 ps at 1.26 um, so they would need more width than the sweep covers. The standard-Vt choice costs 35% more energy and 3.3 times the leakage of the least size at 1.26 um.
- **fa_sd_1.** We take the same core choice as fa_dd_1, whose pass network and output stage it shares. It cannot meet the window with 500 ps inputs at 20 fF through any choice here, so either its input inverters get faster, or the study sets B's max_transition at ss below 500 ps (or the cell's max_capacitance below 20 fF) and the datasheet says so.

The sizing study then sizes the pull-up width under mismatch from these stages. The margins above leave little room in the adders' window, so the study's max_transition per input is where the adders will give.

## Limits of these figures

- Device sizes were changed in the extracted netlists with the wiring kept. Wider devices change the layout when the cells are redrawn (fingers or more sites), so the wiring capacitance will differ and some of the margin may go.
- Only ss without mismatch was run, and the inputs were ideal ramps with both rails together. The spread bench adds mismatch, real drivers and 100 ps between a pair's rails.
- Energy and leakage at tt were computed only for the rows compared above.
- The pull-up length was kept at 0.15 um, and fa_sd_1's input inverters were not changed.

## Under the spread bench's drive

The sweep above drove both rails of a pair with one ideal ramp. The spread bench (`doc/spread-bench.md`) drives each rail through its own inverter and RC, with 100 ps between the rails of a pair, and exploratory runs of that bench at ss and tt showed that the sweep's stages are not enough. They led to the choices below, which the cells are being redrawn with. `python -m alduo.size.stages` repeats those runs as a study. It ran as `python -m alduo.size.stages --jobs 2` at commit 9f10613 and writes `build/sizing/stages.json`, `stages.md` (every table of the grid) and `stages.png` (skew and restore against pull-up width, a panel for each cell and corner).

### Bench

Every run is one deck of the spread bench with one instance and no mismatch, written and judged by the sizing study's own `Runner` and `Trial` (`alduo.size.search`).

| item | value |
|---|---|
| corners | ss (1.60 V, -40 C) and tt (1.80 V, 25 C) of `signoff/alduo.limits.toml`, no mismatch |
| inputs | the bench's drivers, edge at the pin 0.5 ns and 0.3 ns (20-80%) at both corners, and 0.2 ns at tt |
| loads | min_capacitance (1.742 fF at ss, 1.781 fF at tt, the Liberty's least dual-rail input) on every output, then 20 fF |
| figures | largest rail skew and latest restore over every event and both loads of the deck |
| pass | the bench finds no miss, so the skew is inside 100 ps and the restore inside 1 ns |

The cells in this tree are drawn as on main, with the least pull-ups, the old output stages (0.65/0.84 um, 0.65/1.0 um in cplxor2_dd_1), pass nfets of 0.42 um in the adders and fa_sd_1's input inverters at 0.65/0.84 um. Every variant is an edit of those extractions by `alduo.size.edit`, so the wiring capacitance is that of the old drawing. The editor finds each group by its nets in the cell's circuit:

- pass nfets are the nfets with neither end on a supply that are neither output devices nor input inverters (MPASS1 to MPASS4 in cplxor2_dd_1, MH, MS and MK 1 to 4 in the adders);
- input inverters are the devices whose gate is an input and whose drain is that input's `_N` net (fa_sd_1's IA, IB and ICI);
- a device that is missing, doubled, or in two resized groups is refused, and the diffusion areas scale with the width.

### Grid

- Every output stage (1.0/1.26, 1.0/1.68, 1.5/2.1 and 2.0/2.1 um) at every pull-up width (0.84, 1.26, 1.68 and 2.1 um, standard Vt, L 0.15 um), at both corners and every input edge, with pass nfets of 0.65 um in the adders and fa_sd_1's inputs at 1.5/2.1 um.
- Pass nfets of 0.42 um with the 1.5/2.1 stage, at every width at ss and at 1.68 um at tt. fa_dd_1 also runs them with every stage at 1.68 um at ss.
- fa_sd_1's inputs at 0.65/0.84 and 1.0/1.26 um with the 1.5/2.1 stage, at every width at ss and at 1.68 um at tt.

The old pass width and input inverters were not crossed with every stage at tt, and fa_sd_1's pass width was not crossed with its inputs, because the rows above already show which factor sets each figure. The grid is 290 decks and took 1890 CPU s (31.5 minutes) of ngspice, about 6.5 s a deck for every cell. Of these, 1332 CPU s are records of identical decks kept from two runs at commit def4420, the same grid without the full stage plane at tt.

The figures of the exploratory runs are repeated within 0.7 ps of skew and 6 ps of restore (cplxor2_dd_1 at ss 118.3 / 0.906 and 62.8 / 0.750, fa_dd_1 65.0 / 0.986 and 56.1 / 0.836, fa_sd_1 at 0.3 ns 79.7 / 1.005, 68.2 / 0.924 and 59.1 / 0.903). Their finding that cplxor2_dd_1's skew at tt with 0.5 ns inputs stays at 135 to 164 ps whatever the stage is not repeated. It holds for the 1.0/1.26 and 1.5/2.1 stages, 2.0/2.1 gives 214 to 228 ps, and 1.0/1.68 gives 77 to 82 ps from 0.84 to 1.68 um and 119 ps at 2.1 um.

### Before and after

Each choice is shown at a pull-up width of 1.68 um with every other choice as chosen. The figures are skew in ps (margin to 100 ps) / restore in ns (margin to 1 ns, in ps), and the last column gives the least margins over both edges at ss.

| cell | choice | value | ss 0.5 ns | ss 0.3 ns | tt 0.5 ns | tt 0.3 ns | least margins at ss, ps |
|---|---|---|---|---|---|---|---|
| cplxor2_dd_1 | output stage | before 1/1.26 | 135.5 (-36) / 0.912 (+88) | 104.1 (-4) / 0.751 (+249) | 134.5 (-34) / 0.638 (+362) | 97.3 (+3) / 0.544 (+456) | -36, +88 |
| cplxor2_dd_1 | output stage | after 1.5/2.1 | 62.8 (+37) / 0.750 (+250) | 58.6 (+41) / 0.614 (+386) | 163.6 (-64) / 0.567 (+433) | 79.6 (+20) / 0.469 (+531) | +37, +250 |
| fa_dd_1 | output stage | before 1/1.68 | 77.1 (+23) / 1.034 (-34) | 58.2 (+42) / 0.877 (+123) | 99.0 (+1) / 0.723 (+277) | 67.6 (+32) / 0.629 (+371) | +23, -34 |
| fa_dd_1 | output stage | after 1.5/2.1 | 65.0 (+35) / 0.986 (+14) | 56.1 (+44) / 0.836 (+164) | 147.8 (-48) / 0.696 (+304) | 76.2 (+24) / 0.600 (+400) | +35, +14 |
| fa_dd_1 | pass nfets | before 0.42 | 65.4 (+35) / 1.176 (-176) | 62.2 (+38) / 1.032 (-32) | 100.3 (-0) / 0.881 (+119) | 68.7 (+31) / 0.756 (+244) | +35, -176 |
| fa_dd_1 | pass nfets | after 0.65 | 65.0 (+35) / 0.986 (+14) | 56.1 (+44) / 0.836 (+164) | 147.8 (-48) / 0.696 (+304) | 76.2 (+24) / 0.600 (+400) | +35, +14 |
| fa_sd_1 | output stage | before 1/1.68 | 63.6 (+36) / 1.107 (-107) | 59.7 (+40) / 0.942 (+58) | 54.3 (+46) / 0.769 (+231) | 40.5 (+59) / 0.670 (+330) | +36, -107 |
| fa_sd_1 | output stage | after 1.5/2.1 | 61.0 (+39) / 1.068 (-68) | 59.1 (+41) / 0.903 (+97) | 52.5 (+48) / 0.749 (+251) | 39.2 (+61) / 0.649 (+351) | +39, -68 |
| fa_sd_1 | pass nfets | before 0.42 | 59.8 (+40) / 1.247 (-247) | 58.0 (+42) / 1.055 (-55) | 55.4 (+45) / 0.896 (+104) | 43.4 (+57) / 0.756 (+244) | +40, -247 |
| fa_sd_1 | pass nfets | after 0.65 | 61.0 (+39) / 1.068 (-68) | 59.1 (+41) / 0.903 (+97) | 52.5 (+48) / 0.749 (+251) | 39.2 (+61) / 0.649 (+351) | +39, -68 |
| fa_sd_1 | input inverters | before 0.65/0.84 | 81.0 (+19) / 1.147 (-147) | 79.7 (+20) / 1.005 (-5) | 85.3 (+15) / 0.830 (+170) | 65.2 (+35) / 0.727 (+273) | +19, -147 |
| fa_sd_1 | input inverters | after 1.5/2.1 | 61.0 (+39) / 1.068 (-68) | 59.1 (+41) / 0.903 (+97) | 52.5 (+48) / 0.749 (+251) | 39.2 (+61) / 0.649 (+351) | +39, -68 |

The least passing width of the chosen design is 1.26 um at ss in every cell (0.3 ns inputs for fa_sd_1) and 0.84 um at tt where any width passes.

| cell | ss 0.5 ns | ss 0.3 ns | tt 0.5 ns | tt 0.3 ns | tt 0.2 ns |
|---|---|---|---|---|---|
| cplxor2_dd_1 | 1.26 | 1.26 | none | 0.84 | 0.84 |
| fa_dd_1 | 1.26 | 1.26 | none | 0.84 | 0.84 |
| fa_sd_1 | none | 1.26 | 0.84 | 0.84 | 0.84 |

### Reasons

- **Output stage 1.5/2.1 um.** At ss it is the only stage with which fa_dd_1 restores inside the window with 0.5 ns inputs (0.993 ns at 1.26 um and 0.986 ns at 1.68 um, against 1.034 ns with 1.0/1.68 and 1.003 ns with 2.0/2.1 at 1.68 um). It gives the earliest restore of the four stages in every cell, corner, edge and width but one (fa_sd_1 at ss with 0.5 ns inputs and 2.1 um, where 2.0/2.1 is 0.3 ps earlier). With 0.5 ns inputs it gives the most skew margin to cplxor2_dd_1 at ss (62.8 ps at 1.68 um). The price is at tt. With 0.5 ns inputs the dual-rail cells reach 161 to 165 ps (cplxor2_dd_1) and 146 to 148 ps (fa_dd_1) at every width, while the 1.0/1.68 stage stays at 76.8 to 81.8 ps and 74.5 to 99.0 ps from 0.84 to 1.68 um. cplxor2_dd_1 with the 1.0/1.68 stage passes all four conditions at 1.26 and 1.68 um (18 ps of skew margin at tt and 202 ps of window at ss, at 1.68 um), which the chosen stage does not. For fa_dd_1 neither stage passes both corners at 0.5 ns, since 1.0/1.68 misses the ss window by 34 ps or more.
- **Pass nfets 0.65 um in the adders.** With 0.42 um no stage restores fa_dd_1 inside the window at ss with 0.5 ns inputs (1.176 to 1.295 ns at 1.68 um), nor does any width with the 1.5/2.1 stage (1.134 to 1.252 ns). 0.65 um brings it to 0.986 ns, and fa_sd_1 from 1.247 ns to 1.068 ns. The wider pass nfets cost skew at tt with 0.5 ns inputs, where fa_dd_1 goes from 100.3 ps to 147.8 ps.
- **fa_sd_1's input inverters 1.5/2.1 um.** At ss with 0.3 ns inputs and 1.68 um, 0.65/0.84 misses the window (1.005 ns) and 1.0/1.26 and 1.5/2.1 pass with 76 ps and 97 ps to spare. At 1.68 um, 1.5/2.1 also gives the least skew at both corners (59.1 ps against 79.7 ps at ss, 52.5 ps against 85.3 ps at tt with 0.5 ns inputs). With 0.5 ns inputs at ss no inverter size restores inside the window (1.056 ns at best).

### What the sizing study has to decide

- The pull-up width under mismatch. The chosen design passes without mismatch from 1.26 um at ss, and its least margins there at 1.68 um are 37 ps and 250 ps (cplxor2_dd_1), 35 ps and 14 ps (fa_dd_1) and, with 0.3 ns inputs, 41 ps and 97 ps (fa_sd_1). fa_dd_1's window margin is within the bench's own error of about 10 ps, so mismatch will decide it.
- max_transition. With the chosen stage, the skew of both dual-rail-input cells at tt with 0.5 ns inputs and 100 ps between rails is over the bound at any width, and it passes at 0.3 ns. fa_sd_1 meets tt at 0.5 ns but misses the ss window there at any width, and passes at 0.3 ns from 1.26 um. So every cell needs a max_transition of about 0.3 ns at the chosen stage.
- Whether the stage of cplxor2_dd_1 should be 1.0/1.68 instead, which meets both corners at 0.5 ns without mismatch. A stage between the two (a 2.1 um pfet with a 1.0 to 1.3 um nfet) was not run.

### Limits of the stage figures

- The variants are edits of the old drawing, so its wiring capacitance and diffusion sharing are kept. Wider devices will be drawn with other wiring, so the redrawn cells must be run again.
- One instance without mismatch was run. The bench's figures are good to about 10 ps of restore and 7 ps of skew (`doc/spread-bench.md`, cross-check).
- cplxor2_dd_1's pass nfets stay as drawn (0.65 um), and the pull-ups are standard Vt with L 0.15 um throughout.
