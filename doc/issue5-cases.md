# Issue 5 cases on cplxor2_dd_1

With B at 0 and B_N at VDD, the pass nfets gated by B_N carry A to Q and A_N to QN in
alduo__cplxor2_dd_1. Q drives the inverter of X_N and QN drives the inverter of X. A node pulled
up through a pass nfet only reaches VDD - Vtn by itself, and the cross-coupled pfets (W 0.42 um,
L 0.15 um) take the high node to the full rail once the other node has fallen. We ran two cases
of the second design review (R2-1 and R2-6 in `doc/design_review.rst`) on the schematic of this
cell, ahead of the spread benches.

## Testbench

| Item | Setting |
|---|---|
| Cell | `cells/alduo__cplxor2_dd_1.spice`, schematic, no parasitics |
| Models | `/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`, sections `tt` and `ss` |
| Corners | tt at 1.8 V and 25 C, ss at 1.6 V and -40 C |
| Rail driver | 50 ps PWL edge into two inverters (nfet 0.65/0.15, pfet 1.0/0.15) |
| B, B_N | 0 and VDD through the same driver chains |
| Load | 10 fF on X and on X_N |
| Simulator | ngspice 45, one thread, gear, reltol 1e-4, trtol 1, `tran 100p 7n` |

The time step is adaptive. With the default tolerances the 50% crossings moved by up to 5 ps
against a run with a 1 ps maximum step, so we tightened reltol and trtol rather than force a
small step. `studies/issue5/run.sh check` reruns every deck with a 1 ps maximum step. Its figures
differ from the ones below by at most 0.4 ps in skew and 1% in energy.

Every figure below comes from `studies/issue5/run.sh`, run from the repository root:

| Figures | Deck | Command |
|---|---|---|
| Skew at tt | `studies/issue5/skew_tt.sp` | `studies/issue5/run.sh` |
| Skew at ss | `studies/issue5/skew_ss.sp` | `studies/issue5/run.sh` |
| Energy at tt | `studies/issue5/energy_tt.sp` | `studies/issue5/run.sh` |
| Step check | all three | `studies/issue5/run.sh check` |

Both skew decks include `skew_bench.sp`, and every deck includes `drivers.sp`. The script runs
ngspice from `studies/issue5`, because the kit's models need `ngbehavior=hsa` from the
`.spiceinit` there. It writes logs and waveform text to `studies/issue5/out/`, which is not
tracked, and prints the figures. A full run takes about 30 s.

## Input skew (R2-1)

A switches up at 1 ns and down at 4 ns. The PWL of the A_N rail is shifted by +100 ps (A_N
late), 0 or -100 ps (A_N early). Pin skew is the 50% crossing of the A_N pin minus that of the A
pin, and output skew is the 50% crossing of X minus that of X_N. Both are `meas tran` trig/targ
figures.

| Corner | A edge | A_N rail | Pin skew (ps) | Output skew (ps) |
|---|---|---|---|---|
| tt | rise | late | 91.9 | 9.5 |
| tt | rise | none | -7.5 | -8.6 |
| tt | rise | early | -99.2 | -52.6 |
| tt | fall | late | 99.2 | 52.7 |
| tt | fall | none | 7.4 | 8.6 |
| tt | fall | early | -91.7 | -9.5 |
| ss | rise | late | 90.1 | -7.1 |
| ss | rise | none | -8.5 | -13.3 |
| ss | rise | early | -100.7 | -45.2 |
| ss | fall | late | 100.8 | 45.3 |
| ss | fall | none | 8.6 | 13.3 |
| ss | fall | early | -90.0 | 7.1 |

The pin skew is not exactly 0 or 100 ps because the driver's falling output is quicker than its
rising one. Every node crossed 50% exactly once per edge, so no output glitched.

**Finding.** The case does not hold on the schematic. No order, edge or corner gave an output
skew above 100 ps, and none reached the pin skew. The largest is 52.7 ps at tt for 99.2 ps at the
pins, and 45.3 ps at ss. The cell pulls its rails together because neither output completes on
the early rail alone:

- When the early rail rises, its node creeps towards VDD - Vtn (0.93 V at tt, 0.70 V at ss after
  100 ps) and the inverter on it barely moves. Both outputs switch on the late rail, and the
  output skew is 7 to 10 ps. At tt with A_N late, Q crosses 50% at 1123 ps but X_N only at
  1261 ps, after QN has fallen.
- When the early rail falls, its node falls, but the restoring pfet on it stays on while the
  other node is low. The node stalls near 0.2 V, the driver's pin sits at 0.1 to 0.3 V with a
  static current from VPWR through that pfet and the pass nfet, and the early output rises
  slowly. It still switches first, and the output skew is 45 to 53 ps.

These runs do not cover mismatch, parasitics, other loads or drivers, or other skews, so the
spread bench of `brief:case:input-skew` remains the check that decides.

## Energy through the inputs (R2-6)

In `energy_tt.sp` both rails of A switch together, A rising at 1 ns, at tt. Charge is integrated
over 0.95 ns to 2.95 ns. The cell's VPWR and VPB come from a source of their own, and a 0 V source
in series with each of the A and A_N pins gives the pin current. The last inverter of each rail
has its own supply, and a second pair of the same driver chains, with nothing on their outputs,
gives the inverters' own energy. Supply energy is charge times 1.8 V, and pin energy is the
integral of pin voltage times pin current.

| Cell alone | Charge (fC) | Energy (fJ) |
|---|---|---|
| From the cell's VPWR | 23.84 | 42.90 |
| Into pin A (rising) | 4.33 | 3.59 at the pin, 7.79 as charge times VDD |
| Out of pin A_N (falling) | 8.20 | 2.72 returned to the driver |
| Net through both pins | | 0.87 |

The A pin delivers 3.59 fJ, which is 7.7% of the 46.5 fJ entering the cell through VPWR and A.
Counted at the driver's supply as charge times VDD, it is 7.79 fJ, or 15.4%. Pin A_N gives back
almost twice the charge that A brings in. Until Q rises, current from VPWR through the restoring
pfet on QN leaves through the pass nfet into the A_N driver, and that current is paid from VPWR
and is part of the 42.90 fJ.

| With the input inverters counted | Charge (fC) | Energy (fJ) |
|---|---|---|
| Cell VPWR | 23.84 | 42.90 |
| Last inverter of A (output rising) | 7.26 | 13.07 |
| Last inverter of A_N (output falling) | -1.31 | -2.36 |
| Both last inverters | 5.95 | 10.70 |
| Total of cell and inverters | | 53.61 |
| Both inverters with no cell | 1.26 | 2.27 |
| Inverter energy due to the cell's pins | | 8.43 |

The inverter with the falling output returns charge to its supply. Its output is pushed above VDD
through the gate-drain capacitance as its input rises, and the pfet conducts back. The unloaded
pair shows the same, so this belongs to the inverter and not to the cell.

**Finding.** The case holds. A rising A at tt draws 42.90 fJ from the cell's VPWR, and the
inverters that drive A and A_N draw another 10.70 fJ, of which 8.43 fJ is due to the cell's pins.
A comparison that counts VPWR alone misses 16% of the energy that belongs to the cell (8.43 of
51.33 fJ), or 20% if the inverters' own energy is charged to the cell as well (10.70 of
53.61 fJ). The falling edge of A, measured in the same run, gives the same figures within
0.01 fJ, as expected from the symmetry of the circuit with B at 0.

## Not run

- Corners other than tt and ss, and any mismatch or Monte Carlo sample. Every run is
  deterministic.
- Extracted layout. Only the schematic netlist was simulated.
- Input skews other than 0 and 100 ps, other edge rates, loads or driver sizes, B held at 1, and
  skew on the B pair.
- The energy case at ss and with skewed rails, and the comparison against a kit cell that
  `brief:case:input-energy` asks of `make compare`.
- Leakage was not subtracted. The operating point shows about 0.3 nA from the cell's VPWR at tt,
  under 0.01 fJ over the 2 ns window.
