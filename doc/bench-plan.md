# Bench plan: restored nodes

A restored node drives a gate, so the spread benches hold it to `restore_level` x VDD within
`restore_window_ns`, as they hold every output. An inner pass-tree node that feeds only sources
and drains sits near VDD - Vtn and is not held to that level. Each circuit carries both lists
(`Circuit.restored` and `Circuit.pass_nodes`).

A node is driven inside the cell when it is the source or drain of one of the cell's devices and is
neither an input nor a supply. `Circuit.check_levels` runs on every circuit that `alduo` builds and
refuses the cell unless:

- every restored node is driven inside the cell and drives a gate,
- every pass node is driven inside the cell and drives no gate,
- every node driven inside the cell that drives a gate is restored or is an output,
- every output is driven inside the cell.

A driven node that feeds only sources and drains with full swing, such as A_N of fa_sd_1, needs
neither list.

| cell | restored nodes | inner pass-tree nodes |
|---|---|---|
| alduo__cplxor2_dd_1 | Q, QN | none |
| alduo__fa_dd_1 | H, H_N, SX, SX_N, KX, KX_N | none |
| alduo__fa_sd_1 | H, H_N, SX, SX_N, KX, KX_N, B_N | none |
| alduo__buf_8 | XB | none |

The full adders have no inner pass-tree node. The half sum H = A ^ B is itself restored by a
cross-coupled pfet pair, because it steers the sum (SX = H ^ CI) and carry (KX = H ? CI : A) pass
networks. Each pass node is therefore one nfet away from a full-swing signal and one restoring pair
away from the rail. The input inverters of fa_sd_1 drive A_N, B_N and CI_N with full swing. Of these only B_N
drives a gate, so only B_N is listed. A_N and CI_N feed sources and drains, as the dual-rail
inputs of fa_dd_1 do.
