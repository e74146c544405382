# Routed rail skew

Static timing sees the two rails of a dual-rail pair as two unrelated nets, so a route that makes S_N
much longer than S, or a buffer on one rail, passes every ordinary timing check. We therefore check a
routed block pair by pair after routing. `python -m alduo.block.skew` reads the structural netlist
that went into the flow, the routed netlist and the block's SPEF, and runs OpenSTA once per corner of
`signoff/alduo.limits.toml`, with that corner's Liberty and its `skew_bound_ps`. Every input port is
driven at a stated 20-80% transition with arrival 0, and every output port carries a stated load.

A pair is two nets driven by the two rails of one cell's output pair (Q and Q_N in the Liberty), or
by two input ports named X and X_N (or X_n). Its sinks are the dual-rail input pairs (P and P_N) that
it drives, in either order, because crossing the rails is how a dual-rail signal is inverted, and
pairs of output ports. At each sink the skew is the gap between the true pin's edge and the opposite
edge of the complement pin, taken over the latest and the earliest arrivals, and the largest of the
four gaps is reported. A sink above `skew_bound_ps` is a skew miss.

The same run fails on everything else it finds:

- a sink pair whose rails are open, constant, or not the two rails of one output pair or port pair
  (a buffer on one rail shows up here),
- any pin past its Liberty max_transition, max_capacitance or min_capacitance at either corner, so a
  dual-rail net lighter than its driver's min_capacitance fails,
- a driver that the SPEF does not annotate, or any sta output line that the check does not expect,
- any instance, cell or connection of the routed netlist that the input netlist does not hold.
  Routed instances that connect only power pins or nothing (taps and fillers) are left out of the
  comparison, and nets are compared by the pins they reach, so the flow may rename them.

## Running it

```
python -m alduo.block.skew --netlist blocks/alduo_csa4.v \
    --routed build/block/results/alduo/alduo_csa4/base/6_final.v \
    --spef build/block/results/alduo/alduo_csa4/base/6_final.spef \
    --input-transition-ps 100 --output-load-ff 5 --pending signoff/pending
```

The transition and load are the ones that the block's own SDC gives the flow. The one SPEF is used at
both corners, because the flow extracts once.

| exit | meaning |
|---|---|
| 0 | clean, or only skew misses while `signoff/pending` holds a `brief:case:routed-skew` row |
| 1 | any failure other than a skew miss, including a check that cannot run, or the pending row with no skew miss left |
| 2 | skew misses and nothing else, with no pending row (or no `--pending`) |

The skew misses are printed as a list (pair, sink, corner, skew) with the worst one, and the other
failures separately. CI gates on the other failures now and on the skew misses once the sizing study
lands and the pending row is removed.

## First block

We ran the command of `make block` on the merged tree, after the flow had placed and routed
`blocks/alduo_csa4.v`. The Liberty was built from the least-size pull-ups (W 0.42 um, L 0.15 um).
The block has 24 sinks, 14 input pairs and 10 output port pairs.

| corner | largest skew | where | misses |
|---|---|---|---|
| tt | 69.7 ps | ports carry[1]/carry_n[1] | 0 |
| ss | 135.1 ps | ports carry[1]/carry_n[1] | 12 |

At ss the misses are co/co_n at parity B/B_N (106.4 ps), c1[1] and c1[2] at second2 and second3
CI/CI_N (103.7 and 103.9 ps), and nine output port pairs. This is the cells' own rail skew at ss,
which the restore measurements already found above the bound at the least size, and not the
wiring. These misses are listed in `signoff/pending` under `brief:case:routed-skew`, so `make block`
passes on them, and no other check fails.

A first version of the block put co on the parity's pass input A. Then first3/CO drove 20.41 fF
against its max_capacitance of 20 fF at tt (parity A at 8.9 fF, the port's stated 5 fF and the
wire), which the check failed. The block now puts co on the parity's gate input B (2.4 fF) and
carry[3] on A, which no longer breaks a limit. The hand check below was made on that first version;
the pair it uses did not change.

## Hand check

We checked the pair s1[0]/s1_n[0] at second0 A/A_N at tt, which sta gives as 38.98 ps (latest
arrivals, true rail rising). The latest edge of each rail comes through input B of first0, which
arrives at 0.16 ps with a 100.32 ps transition. The driver delay is the bilinear value of the
fa_sd_1 B arc at that transition and at the net's total load, between the table points 100 and 250 ps
and 10.8 and 20 fF. The Elmore delay sums each resistor of the extracted wire times the capacitance
beyond it, with the coupling capacitance grounded and the sink's pin capacitance added.

| | S rising at second0/A | S_N falling at second0/A_N |
|---|---|---|
| table values (100 ps: 10.8, 20 fF; 250 ps: 10.8, 20 fF) | 480.311, 542.637; 531.772, 594.537 ps | 519.858, 556.932; 571.305, 608.811 ps |
| total load (pin + wire) | 10.418 + 2.752 = 13.170 fF | 12.034 + 2.634 = 14.668 fF |
| driver delay at that load | 496.47 ps | 535.56 ps |
| wire resistors | 49.76 and 16.41 ohm | 41.29 and 9.25 ohm |
| Elmore delay | 49.76 x 12.224 fF + 16.41 x 10.530 fF = 0.781 ps | 41.29 x 13.748 fF + 9.25 x 12.034 fF = 0.679 ps |
| arrival (hand) | 0.16 + 496.47 + 0.78 = 497.41 ps | 0.16 + 535.56 + 0.68 = 536.40 ps |
| arrival (sta) | 497.00 ps | 535.98 ps |

The hand skew is 536.40 - 497.41 = 38.98 ps, the same as sta's to 0.01 ps. Each arrival is 0.41 ps
later in the hand calculation, because sta looks the table up at the driver's effective capacitance (13.1 and 14.6 fF)
rather than the total load. sta's wire delays are the Elmore values to 0.001 ps.

On the synthetic case `tests/cases/routed/over.spef` (2 kohm driver tables, the complement wire
7.5 kohm with 10 fF at each end, 5 fF pins) sta gives 101.18 ps. The hand sum is 143.1 ps, from 58 and
90 ps of driver delay at 9 and 25 fF and 1.4 and 112.5 ps of Elmore delay. sta agrees on the true
rail (57.7 ps of driver delay and 1.4 ps of wire), but on the complement the resistor shields most of
the far capacitance, so sta's driver delay is 70.4 ps, and its wire delay is 89.9 ps, the single-pole
response to the driver's ramp rather than the full Elmore delay. Elmore plus the table at
the total load is therefore an upper bound, and it is close only while the wire resistance is small
against the driver's, as in the block.

## Limits of the check

- sta keeps one latest and one earliest arrival per pin and edge. Each gap between them is at most
  the worst gap that a single input event gives, so the figure can understate the skew of one event
  when the latest edges of the two rails come from different events.
- OpenSTA 3.1.0 crashes on `get_property ... arrival_*` before a report has built the timing graph,
  and its `report_check_types -violators` drops capacitance violations under 1 fF. The check
  therefore runs the limit report first and judges every pin that the report lists itself.
- The netlist reader takes flat structural Verilog with named connections. It refuses `assign`,
  parameters, part-selects and concatenations, and such a netlist fails the check.
