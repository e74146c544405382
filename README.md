# alduo

alduo generates a SKY130 standard-cell library of dual-rail complementary pass-transistor logic
(CPL) arithmetic cells, and will generate radix-4 Booth multipliers from them. Devices are drawn
with PDKMaster (c4m-pdk-sky130's technology and layout factory), or with a plain gdstk back-end
on the kit's rule values when PDKMaster cannot be installed or loaded. Cells are assembled on our
own row template and router under both back-ends. Every cell is judged by `signoff`.

## Requirements

- Python 3.11 or later with venv, make, git and rsync.
- `signoff` and Magic on the PATH. No Debian package provides them.
- Netgen (LVS), KLayout, ngspice and Icarus Verilog. `.ci/run` installs these four from Debian's
  packages when they are missing (Netgen as `netgen-lvs`).
- The SKY130 kit under `$PDK_ROOT` (sky130A).

PDKMaster is optional. When it cannot be installed, `make install` says so and every cell is
drawn with gdstk.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the repository's root:

```
make lib     # Python environment, every cell under both back-ends, extraction, Liberty, timed Verilog
make test   # everything CI runs; ends with: signoff run signoff/alduo.toml
```

`make test` is the test command. `make lib` writes into `build/`:

| folder or file | what it holds |
|---|---|
| `build/gds/`, `build/lef/`, `build/cells/` | GDS, LEF, schematic and Verilog of every cell, on the back-end that loaded |
| `build/backend` | the name of that back-end |
| `build/gdstk/` | the same views drawn with gdstk, for the gdstk variant of the sign-off |
| `build/extracted/` | the netlists that `signoff extract` writes, which every simulation uses |
| `build/lib/` | the Liberty at tt and ss, with each corner's measured event energies (`*.events.json`), pin charges (`*.pins.tsv`) and the decks' cost (`cost.txt`) |
| `build/cells/*.v` | after `alduo lib`, the timed Verilog models written from the tt Liberty |
| `build/stages.txt` | the time each stage took |

The signoff run is named `alduo-BACKEND` after the back-end that drew `build/`. One cell can be
written on its own:

```
.venv/bin/alduo cell cplxor2_dd -o DIR     # DIR/alduo__cplxor2_dd_1.{gds,spice,lef,v}
.venv/bin/alduo cell buf --drive 8 -o DIR
```

A missing `-o` folder is made, parents included, for `alduo cell` and `alduo cells`. A file, a
path under a file or a folder that cannot be written is refused with one `alduo:` line and exit 2,
and nothing is left behind. A plain `pip install .` works too, because the sizing table ships
inside the package.

`ALDUO_BACKEND=gdstk` or `ALDUO_BACKEND=pdkmaster` picks the back-end; an explicit choice that
cannot load is an error. With neither set, PDKMaster is used where it loads, and the choice is
printed.

## Cells

| cell | function | width (um) | area (um2) | transistors |
|---|---|---|---|---|
| alduo__cplxor2_dd_1 | X = A ^ B, X_N = !X, dual-rail inputs | 5.06 | 27.53 | 10 |
| alduo__fa_sd_1 | S = A ^ B ^ CI, CO = maj(A, B, CI), single-rail inputs, dual-rail outputs | 23.46 | 127.62 | 32 |
| alduo__fa_dd_1 | as fa_sd_1, dual-rail inputs | 12.42 | 67.56 | 26 |
| alduo__buf_8 | X = A | 5.52 | 30.03 | 16 |
| alduo__tap_1 | nwell and substrate taps | 0.46 | 2.50 | 0 |
| alduo__fill_1 | filler | 0.46 | 2.50 | 0 |
| alduo__fill_2 | filler | 0.92 | 5.00 | 0 |
| alduo__fill_4 | filler | 1.84 | 10.01 | 0 |

Rows are 5.44 um tall on the site `alduo_site` (lef/alduo_site.lef). Areas are the figures of
`signoff run signoff/alduo.toml`. Every cell has the pins VPWR, VGND, VPB and VNB except
tap_1, which ties the wells to VPWR and VGND and has only those two, as the kit's
`sky130_fd_sc_hd__tapvpwrvgnd_1` does.

Every signal pin is on li1 on the track grid, with a met1 escape that OpenROAD's detailed router
can use. `.venv/bin/python -m alduo.access lef/*.lef` applies the router's access rule (stated in
`src/alduo/access.py`) to LEF files, and `make unit` runs it on every committed and rebuilt LEF.

## Liberty and timed Verilog

`alduo lib` characterises every cell on its extracted netlist at the corners of the limits file
and writes `build/lib/alduo_tt_025C_1v80.lib` and `build/lib/alduo_ss_n40C_1v60.lib`, then the
timed Verilog models into `build/cells/` (`--verilog`). The models carry specify paths for every
Liberty arc, in ns to 1 ps (cell_rise and cell_fall at 0.1 ns and the fourth load point), and are
simulated with `iverilog -gspecify`. `lib/*.lib` and `cells/*.v` are the committed copies.
`doc/liberty.md` says how the tables are made and what they cost.

`alduo lib --check` runs the project's own checks of the built files without simulating: every
transition index holds 500 ps, delay and slew do not fall with load, max_capacitance,
min_capacitance and max_transition lie inside the tables, one capacitance covers each pin's
measured charges within 1.35, the internal power of the outputs that switch together adds up to
each measured event energy within 10%, and each specify delay is the table value that it claims.
A problem that a `lib-check:` row of `signoff/pending` lists is printed and does not fail.
`.venv/bin/python studies/char_cross/run.py` compares the figures that signoff does not
re-simulate with decks of its own (`doc/char-cross.md`; exit 0 pass, 1 a miss, 2 cannot run).

## Proof block

`make block` writes our OpenROAD platform into `build/platform/alduo/` (generated from sky130hd's
technology LEF and scripts, with `alduo_site`, our LEF, the tt Liberty, the tap and the fill cells)
and places and routes `alduo_csa4` (`blocks/alduo_csa4.v`) into `build/block/`, with the results
under `results/alduo/alduo_csa4/base/`. It needs OpenROAD-flow-scripts at `FLOW_HOME` (default
`/opt/orfs/flow`), `openroad`, `sta`, `yosys` and KLayout. Synthesis is skipped, and no net is
buffered or resized, so one rail of a pair is never changed alone.

`alduo_csa4` is a two-level carry-save adder of the central cells: fa_sd_1 on the single-rail
operands a and b with a shared bit k (through buf_8), fa_dd_1 on the dual-rail c and ci, and a
cplxor2_dd_1 parity. It computes sum + 2 carry + 16 co = a + b + c + ci + 15 k and
p = co ^ carry[3]. Icarus checks it against Python sums over all 16,384 input vectors with the timed
models, and again with the routed netlist. `python -m alduo.block.skew` then checks the rail skew of
every dual-rail pair at the inputs it drives, at tt and ss, the pins' Liberty limits, and that the
routed netlist holds nothing that the source does not (`doc/routed-skew.md`). signoff's `routed`
check judges the routed GDS and ODB. `doc/alduo_csa4.png` is drawn by
`klayout -zz -r doc/alduo_csa4_picture.py`.

## Spread benches

Each logic cell has a bench `spread_CELL` (`benches/spread_CELL.sp`, written by
`python -m alduo.spread.deck` from `benches/events/CELL.toml` and the Liberty, `make spread-decks`):
50 instances of the extracted cell, each with its own inverter drivers and loads, at min_capacitance
and then max_capacitance, every input at its max_transition and every dual-rail pair with 100 ps
between its rails, the leading rail alternating. signoff runs it twice at tt and at ss with mismatch,
and `python -m alduo.spread.post` prints `ok_share` (the share of instances that restore within the
window and keep every rail skew inside the bound) and `skew_p99_ps`, and lists every miss.
`python -m alduo.spread.events` (`make spread-events`) chooses each cell's events at ss without
mismatch. `doc/spread-bench.md` gives the method, the figures and the cost.

## Sizing

`sizing/restore.toml` gives each CPL family its restoring pfets (`model`, `w`, `l`), its output
inverters (`stage`) and, for fa_sd, its input inverters (`inputs`), with the pin limits per corner
(`[FAMILY.limits.CORNER]`: max_transition, max_capacitance, min_capacitance) that the Liberty and the
spread benches take. The recipes hold only the pass nfet widths (cplxor2_dd 0.65 um, fa_dd 0.5 um,
fa_sd 0.6 um) and buf_8's two stages, which the study does not vary. `alduo size CELL` (`make size`) is the
sizing study: on the extracted netlist, edited to each trial width, it runs the spread bench without
mismatch for the base point at ss and then with 100 mismatch instances at tt and ss until at least 99
are good, and measures the limits. `--from-json` writes the table from a finished run's report.
`doc/sizing-study.md` gives its runs and what each family's figures were measured on.

`python -m alduo.size.reproduce` measures the least-size skews that the study must reproduce.
`python -m alduo.size.sweep` and `python -m alduo.size.stages` (after `make lib`; the plots need
`pip install -e '.[study]'`) sweep the output stage, pass widths, input inverters and pull-ups into
`build/sizing/`, and `doc/sizing-choices.md` records the choices. `make datasheets` writes
`doc/datasheets/CELL.md` for the four central cells from the Liberty, the table and a signoff run's
spread figures. `make spread` runs the spread study at every process corner and temperature
(`doc/spread.md`, about ten CPU hours; `SPREAD_ARGS="--only ..."` for a reduced set). `make spread-case`
runs the same study on cplxor2_dd_1 at tt alone, with six seeds (300 instances) and every pin edge inside the
tt max_transition, and writes `doc/spread-case.md`. Its missed seeds stand in `signoff/pending` as
`review:seedN:cplxor2_dd_1-tt` rows until the same seeds pass. `doc/spread-cplxor2.md` holds the study of
cplxor2_dd_1 alone at all fifteen points; its first line gives the command.

## Primitives

FingeredFet takes nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_hvt. Its w is the width of
each finger. A size under the minimum (w 0.42 um, l 0.15 um) or off the 5 nm grid is refused
before anything is drawn, with the rule named. `make prims` writes arrays of every primitive (a
2 x 2 abutted array and a row of eight), a size sweep and an hvt device beside a standard-Vt one
under both back-ends, and `signoff run signoff/prims.toml` judges them (gdstk variant:
`-D backend=gdstk -D out=build/gdstk/prims`).

## Sign-off

Only a last line of `SIGNOFF PASS` is signed off. Until then the verdict is `SIGNOFF OPEN`, and
every item that is not met, and every deliverable not built yet, stands in `signoff/pending` with
its reason.

`signoff/alduo.limits.toml` is a locked copy of the specification; it is refreshed with
`rsync -rl --exclude pending ../shared/lock/ .` and never edited.

## Layout

- `src/alduo/prims.py`: FingeredFet, WellTap and ViaStack on either back-end (`backend.py`).
- `src/alduo/layout.py`: the row template, gate contacts and a grid router on li1 and met1.
- `src/alduo/access.py`: the pin access rule of OpenROAD's detailed router, applied to a LEF.
- `src/alduo/arrays.py`: the primitive arrays; `prims/` holds their committed schematics.
- `src/alduo/cells/`: one module a cell family, with its circuit and its layout recipe.
- `src/alduo/char/`: characterisation decks, the Liberty writer, the timed Verilog and `lib --check`.
- `src/alduo/block/`: the platform generator, the block's simulation check and the routed-skew check.
- `cells/`, `lef/`, `lib/`: committed schematics, timed Verilog, LEF and Liberty, generated by
  `alduo cells` and `alduo lib` and held equal to the rebuilt ones by signoff's `rebuilt` check.
- `sizing/restore.toml`: restoring pfet sizes.
- `doc/design_review.rst`: review findings and what covers each.

c4m-flexcell was tried as the base for cell assembly and is not used. It draws li1 rails inside
the cell, gives every cell its own taps and no VPB or VNB, and makes full-height li1 pins off the
track grid. c4m-pdk-sky130 0.2.7 draws no npc, so every poly contact of its cells is open in LVS,
and a CPL XOR needed a 6.12 um row, where it was 33% larger than ours and still failed DRC.
