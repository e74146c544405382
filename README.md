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
make lib     # Python environment, every cell under both back-ends, extraction (later, Liberty)
make test   # everything CI runs; ends with: signoff run signoff/alduo.toml
```

`make test` is the test command. `make lib` writes into `build/`:

| folder or file | what it holds |
|---|---|
| `build/gds/`, `build/lef/`, `build/cells/` | GDS, LEF, schematic and Verilog of every cell, on the back-end that loaded |
| `build/backend` | the name of that back-end |
| `build/gdstk/` | the same views drawn with gdstk, for the gdstk variant of the sign-off |
| `build/extracted/` | the netlists that `signoff extract` writes, which every simulation uses |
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
| alduo__fa_sd_1 | S = A ^ B ^ CI, CO = maj(A, B, CI), single-rail inputs, dual-rail outputs | 13.80 | 75.07 | 32 |
| alduo__fa_dd_1 | as fa_sd_1, dual-rail inputs | 10.58 | 57.56 | 26 |
| alduo__buf_8 | X = A | 4.60 | 25.02 | 16 |
| alduo__tap_1 | nwell and substrate taps | 0.46 | 2.50 | 0 |

Rows are 5.44 um tall on the site `alduo_site` (lef/alduo_site.lef). Areas are the figures of
`signoff run signoff/alduo.toml`. Every cell has the pins VPWR, VGND, VPB and VNB except
tap_1, which ties the wells to VPWR and VGND and has only those two, as the kit's
`sky130_fd_sc_hd__tapvpwrvgnd_1` does.

Every signal pin is on li1 on the track grid, with a met1 escape that OpenROAD's detailed router
can use. `.venv/bin/python -m alduo.access lef/*.lef` applies the router's access rule (stated in
`src/alduo/access.py`) to LEF files, and `make unit` runs it on every committed and rebuilt LEF.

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
- `cells/`, `lef/`: committed schematics, functional Verilog and LEF, generated by `alduo cells`
  and held equal to the rebuilt ones by signoff's `rebuilt` check.
- `sizing/restore.toml`: restoring pfet sizes.
- `doc/design_review.rst`: review findings and what covers each.

c4m-flexcell was tried as the base for cell assembly and is not used. It draws li1 rails inside
the cell, gives every cell its own taps and no VPB or VNB, and makes full-height li1 pins off the
track grid. c4m-pdk-sky130 0.2.7 draws no npc, so every poly contact of its cells is open in LVS,
and a CPL XOR needed a 6.12 um row, where it was 33% larger than ours and still failed DRC.
