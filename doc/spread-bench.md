# Spread benches

The locked rows `CELL-good` judge a cell by the share of its mismatched instances that work. Each row
has its own bench `spread_CELL`, a plain ngspice deck of 50 instances of the extracted cell, which
signoff runs twice (two seeds) at tt and at ss. After each run `python -m alduo.spread.post` reads the
waveforms, judges every instance and prints `ok_share`, which the row averages over the two samples.

## Deck

`python -m alduo.spread.deck` writes `benches/spread_CELL.sp` from the cell's event list
(`benches/events/CELL.toml`) and the Liberty files in `build/lib`. The decks are committed, and
`tests/test_spread_deck.py` writes them again from the committed Liberty and compares. `make
spread-decks` rewrites them after a Liberty change. Each deck carries, in its `*% ` comment lines, what
the post script needs: the instances, the slots, which nodes are outputs and which are restored, and
the logic of each.

Every instance has its own drivers and loads. Only ideal sources are shared: the supply, one PWL a
rail into the drivers, and the two controls of the load switches.

| part | what it is |
|---|---|
| driver | one kit inverter a rail (nfet 8/0.15, pfet 40/0.15), then 1 kOhm to the pin and a capacitor from the pin to ground |
| edge | the capacitor is chosen from the pin's Liberty capacitance and max_transition (the least over the Liberty files) so that the 20-80% edge at the pin is max_transition |
| rail skew | the rails of a pair start 100 ps apart; the leading rail alternates from one edge of a pair to the next, and the second pass starts with the other rail |
| loads | min_capacitance on every output (none where the Liberty gives none, as for buf_8's X) for the first pass, then max_capacitance: the difference is switched in between the passes, held at the output's voltage until then, so no charge moves |
| slots | one input edge every 6 ns; the inputs move one at a time from each listed event's state to the next, and these moves are judged as events too |
| solver | `.option klu reltol=2e-4`, adaptive step capped at 100 ps |
| output | `spread.raw` in the run folder with every input pin, output and restored node; `rusage all` puts ngspice's times in the run's log |

The driver is sized so that the edge does not depend on the corner or on the pin. The 1 pF capacitor is
large against the pin's own charge, which depends on the edge and the side state, and the pin's current
through 1 kOhm moves the edge little. The edge is therefore an RC edge, and its tail past 80% is longer
than a straight ramp's with the same 20-80% time. We measured what reaches the pins at both corners:

| cell | corner | pin edge, 20-80% | rail skew at the pins |
|---|---|---|---|
| buf_8 | ss, tt | 1.497 to 1.518 ns, 1.477 to 1.502 ns | |
| cplxor2_dd_1 | ss, tt | 1.498 to 1.517 ns, 1.473 to 1.515 ns | 73 to 128 ps, 82 to 119 ps |
| fa_sd_1 | ss, tt | 1.499 to 1.574 ns, 1.466 to 1.564 ns | |
| fa_dd_1 | ss, tt | 1.497 to 1.538 ns, 1.467 to 1.549 ns | 69 to 131 ps, 81 to 120 ps |

A rising pin crosses 50% up to about 30 ps later than a falling one, which is where the rail skew
departs from 100 ps. The RC tail is harsher than the Liberty's ramps: without mismatch at ss, buf_8's
XB restores 0.99 to 1.01 ns after A falls, against 0.88 ns with a straight 1.5 ns ramp at the pin. For
fa_dd_1 the latest settle is 2.37 ns against 1.82 ns, and the largest skew 181 ps against 155 ps; it
misses with either edge.

The slots are 6 ns apart because of that tail. The lagging rail is within 3% of its level 4 ns after its
slot starts, and what was left moved the next slot's figures by up to 11 ps. At 6 ns, each slot run
alone in a deck of its own gives the walk's figures within 1.6 ps (fa_dd_1 at ss, no mismatch, 2 ps
step). The restore window (1 ns after the input's 50% crossing at about 0.9 ns) closes long before.

## Judgement

An instance is good when every slot passes all of the following. The window of a slot starts at the
moving input's 50% crossing; for a dual-rail pair it starts at the later rail's crossing.

- Every output comes within 10% of its rail within `restore_window_ns` (settle), and stays there to the
  end of the slot.
- Every restored node whose logic is high reaches `restore_level` x VDD within `restore_window_ns`
  (restore), and stays there. A node that never left the level passes.
- Each dual-rail output that switches has both rails cross 50% within `skew_bound_ps` of each other.
  The last crossing of each rail in the slot counts. A rail that does not cross is a miss.

The post script prints the figures as `name = number` and writes every miss (corner, temperature,
seed, instance, slot, event, figure, value) to `spread_misses.tsv` in the run folder, which it also
prints.

| figure | meaning |
|---|---|
| ok_share | good instances over instances |
| skew_p99_ps | 99th percentile, between ranks, of each instance's largest skew; a rail that does not cross counts as the rest of its slot |
| skew_max_ps | the largest of them |
| misses, missed_instances | counts |
| restore_max_ns | latest settle or restore in the run, from the window's start |
| delay_spread_min_ps | the least spread over the instances of any output's 50% delay |
| input_edge_min_ns, input_edge_max_ns | 20-80% edges at the pins |
| input_skew_min_ps, input_skew_max_ps | rail skew at the pins |
| ngspice_elapsed_s, ngspice_setup_s, ngspice_tran_s | ngspice's own times from the run's log; set-up is all but the transient |

A cell without dual-rail outputs prints no skew figures. The script exits non-zero and prints no
figure when a corner parameter or a run variable is missing, when the deck's comment lines or the
waveform file are missing or garbled, when an input rail does not cross 50% in its slot, or when some
output delay spreads by less than 0.1 ps over the instances, which means that no mismatch was drawn.

## First runs

We ran `signoff sim signoff/alduo.toml spread_CELL --corner ss` and `--corner tt` (two samples each,
as the rows ask) on the least-size pull-ups (W 0.42 um, L 0.15 um) and the Liberty's max_transition of
1.5 ns. The event lists are Gray-code walks written from the truth table, to be replaced by the
generated lists. Both samples are given.

| cell | corner | ok_share | skew_p99_ps | worst skew | misses |
|---|---|---|---|---|---|
| buf_8 | ss | 0.40, 0.58 | | | 56, 47 |
| buf_8 | tt | 1.00, 1.00 | | | 0, 0 |
| cplxor2_dd_1 | ss | 0, 0 | 271.8, 266.2 | 272.4 ps | 887, 876 |
| cplxor2_dd_1 | tt | 0, 0 | 488.8, 456.0 | 509.9 ps | 289, 280 |
| fa_sd_1 | ss | 0, 0 | 328.1, 318.1 | 335.4 ps | 4062, 4091 |
| fa_sd_1 | tt | 0, 0 | 258.0, 234.7 | 293.9 ps | 816, 808 |
| fa_dd_1 | ss | 0, 0 | 298.5, 300.6 | 307.0 ps | 4628, 4623 |
| fa_dd_1 | tt | 0, 0 | 581.0, 607.2 | 614.8 ps | 1284, 1320 |

`signoff run signoff/alduo.toml --only spec -j 3` then ran the four rows in 390 s (15.7 CPU minutes)
and ended OPEN, every failing row being in `signoff/pending`.

buf_8 misses at ss only on XB's restore and X's settle after A falls (up to 1.053 ns). The CPL cells
miss every figure at ss and mostly skew at tt. With slow edges the node that rises through an nfet
stalls near VDD - Vtn, close to the output inverter's threshold, so mismatch in that inverter moves its
rail's crossing by hundreds of ps; the 100 ps between the input rails adds to it. The rows stay open in
`signoff/pending` with these figures until the sizing study sets the pull-ups and max_transition.

## Cross-check

`make spread-cross` runs `python -m alduo.spread.cross fa_dd_1 --corner ss` without mismatch. It runs
the committed deck, the same walk with one instance, the walk again at a 2 ps step, and the slot with
the largest skew alone in a one-instance deck at a 2 ps step. It fails unless every instance of the
array repeats instance 0 within 2 ps and the slot alone repeats the walk within 2 ps. The array itself
is not run at a 2 ps step, which would take about an hour; its instances share only ideal sources, so
the one-instance walk sees what each of them sees.

| comparison | largest difference |
|---|---|
| the array's 50 instances against instance 0 | 0.0000 ps |
| slot 3 (A rise at min load) alone against the walk, 2 ps step | 1.0 ps (restore SX_N) |
| the array against the one-instance walk, deck's step | restore 2.4 ps, settle 2.1 ps, skew 1.5 ps |
| the walk at the deck's step against a 2 ps step | restore 9.3 ps, settle 9.3 ps, skew 7.1 ps |
| slot 3 alone at the deck's step against the array | restore 5.0 ps, settle 16.7 ps, skew 2.1 ps |

At the deck's own step and tolerance the figures are therefore good to about 10 ps (restore and settle,
whose crossings lie on slow tails) and 7 ps (skew), and two runs of one instance that take different
steps differ by up to 17 ps. The 2 ps agreement holds at a 2 ps step only.

## Cost

The runs above took, in ngspice's own clock, 9 s (buf_8), 22 to 28 s (cplxor2_dd_1), 101 to 118 s
(fa_sd_1) and 99 to 110 s (fa_dd_1) a run, of which 2 to 6.5 s is set-up. The four rows at two corners
and two samples took 980 s. The transient costs about 3.3 ms a transistor (cell and drivers, over the
50 instances) and slot for the CPL cells, and less for buf_8.

| cell | CPU s a run | from |
|---|---|---|
| buf_8 | 9 | measured, mean of four runs |
| cplxor2_dd_1 | 25 | measured |
| fa_sd_1 | 107 | measured |
| fa_dd_1 | 103 | measured |
| inv_4, inv_8 | 6, 9 | projected, like buf_8 |
| cpland2_dd_1 | 25 | projected, like cplxor2_dd_1 |
| th22_1 | 24 | projected, 16 transistors with its drivers, eight slots |
| ha_dd_1 | 41 | projected, 28 transistors with its drivers, eight slots |
| bsel_1 | 58 | projected, 40 transistors with its drivers, eight slots |
| fa_dd_2 | 125 | projected, fa_dd_1 with twice the output stage |

Each row runs four times (two corners, two samples). The projected walks have four events, so eight
slots. All eleven rows come to about 2,130 CPU s, or
35 to 38 CPU minutes with the post scripts (2 s a run), against the plan's 45. Two settings were chosen
for this: reltol 2e-4 (1e-4 halves the error above for 13% more time points) and a 200 ps edge into
each driver (50 ps edges took 40% of the time points at the slot starts). A generated event list longer
than the walks scales the cost with its slots.
