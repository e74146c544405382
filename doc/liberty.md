# Liberty of the alduo cells

`alduo lib` characterises every cell on the netlist that `signoff extract` writes
(`build/extracted/CELL.spice`), with the kit's models from `libs.tech/combined` (`.lib` section
tt or ss), and writes one Liberty a corner into `build/lib/`. The corners, their supply and
temperature and the Liberty file names come from the locked limits file. The timed Verilog models
(`build/cells/*.v`) are written from the tt Liberty of the same run. `alduo lib --check` runs the
project's own checks of both, and `cells/*.v` and `lib/*.lib` are the committed copies that
signoff's `rebuilt` check holds equal to the built ones.

## Tables

| item | value |
|---|---|
| delay | 50% of VDD at the input and at the output |
| slew | 20% to 80%, `slew_derate_from_library` 1.0 |
| driver | straight ramp from rail to rail, 1/0.6 times the index transition |
| transition index | 0.01, 0.04, 0.1, 0.25, 0.5, 0.9 and 1.5 ns (holds the reference's 500 ps) |
| load index | 7 points, geometric from 0.5 fF to the last load (20 fF, buf_8 100 fF), on every output at once |
| max_transition | the last transition point, until the sizing study sets one per input and corner |
| max_capacitance | the last load point, until the sizing study sets one per output and corner |
| min_capacitance | on every dual-rail output: the least capacitance of any dual-rail input pin in the library |

Both rails of a dual-rail input pair switch together, with the same ramp (signoff's `legal`).
Every output has a timing group from each rail of every pair (A and A_N), because timing
analysis needs an arc from a late complement rail. A non-unate arc gives the slowest side state:
each pair is first run in every side state at two grid points (0.5 ns with the fourth load, and
0.01 ns with the first), the full grid is then run in the states that were slowest for some
output edge at either point, and at every grid point the table holds the slowest of those.
The sizing study reads these limits from `sizing/restore.toml` once it has written them, and the
load index then ends at the largest max_capacitance of the family.

## Decks

One instance of a cell walks through every load, transition and chosen side state in one ngspice
deck a cell and corner: it sets the side state, raises the pair, and lowers it again, each step
in a window of the ramp plus 3 ns. The loads are a bank of capacitors that are switched in turn
during quiet time, and each capacitor that is out is held at the output's voltage by a buffered
copy, so switching moves no charge. Against a plain capacitor the switched load moved a delay by
0.02 ps and an energy by 0.01% (cplxor2_dd_1, tt, 10 fF). Walking one instance keeps the model
set-up, about 5 s a process, to one a cell and corner; decks of parallel instances cost more,
because their edges fall at different times and every instance then takes every time step.

The time step is adaptive (gear, reltol 1e-4, trtol 1) and only capped at 100 ps in quiet
stretches. Against a 5 ps cap the tables of cplxor2_dd_1 at tt moved by at most 1.4% (3.2 ps,
a fall slew at 1.5 ns), and delays by less.

## Energy

Each event's energy is the supply energy of VPWR and VPB over its window, less the leakage (the
mean of the supply power just before and at the end of the window) and less C VDD^2 for each
output that rises. A dual-rail event switches both rails of each output pair that it moves, so
the event's energy is split equally between the outputs that switch, and their internal_power
shares add up to the event's energy. The shares come from one reference side state a pair, the
one whose events switch the most outputs (the slowest of those on a tie), so that every output
that the pair can switch has a share. internal_power is related only to the true rail of a pair,
because a tool that summed the groups of both rails would count each event twice.

The measured energy of every reference event is written beside each Liberty
(`*.events.json`), and `alduo lib --check` holds the sum of the shares to it within 10%.
signoff's `arcs` check compares each output's share with the whole event's energy, so a split
event can miss its factor of 1.35 there even when the shares add up; those items stand in
`signoff/pending` as `tool:` rows.

## Pin capacitance and leakage

A pass input's charge depends on the state. Every input rail's charge over swing is measured in
every screened event, and the pin's `capacitance` is the geometric mean of the least and the
greatest, which lies within the same ratio of both. One value can cover a spread of up to 1.35
squared (1.82); a pin with more is listed with its figures.

Leakage is the power of every source, the supplies and the input rails at their levels, at an
operating point in every legal input state (all states up to 8), at ngspice's default gmin.
`cell_leakage_power` is the mean of the states.

## Figures of the central cells

Each central cell's datasheet gives its worst delay, energy and leakage, read from the committed Liberty.

`studies/char_cross/run.py` compares the figures that signoff does not re-simulate with decks of
its own (`doc/char-cross.md`).

## Cost

One run of `alduo lib` at tt and ss, from `build/lib/cost.txt` of the same run, in CPU seconds
of ngspice for both corners:

| deck | cplxor2_dd_1 | fa_sd_1 | fa_dd_1 | buf_8 |
|---|---|---|---|---|
| screening (2 corners) | 10 | 15 | 14 | 9 |
| full grid (2 corners) | 18 | 168 | 112 | 13 |

The leakage decks add 12 s, so the five central cells take 371 CPU seconds (6.2 minutes). A
clean clone on two cores (`taskset -c 0,1 bash .ci/run`) spent 224 s of wall time in the stage,
for 421 CPU seconds. Scaled by inputs and transistors, the other eleven cells of the first release
(two inverters like buf_8, cpland2_dd_1 like cplxor2_dd_1, ha_dd_1, fa_dd_2 like fa_dd_1, th22_1,
and bsel_1 with six single-rail inputs) add about 480 s, so the library should take about 14
CPU minutes against the 25 that the plan allows. Each cell's cost is set by its walk: the grid of a
full adder holds 7 loads, 7 transitions and 8 to 10 chosen side states of its three pairs.
