Design review findings
======================

The library follows the plan in the shared architecture note. Reviews of that plan found the
faults below. The first table holds the twelve findings of the shared design review, the second
the six cases of the second review (issue 5), and the third the ten findings (13 to 22) that came
from measuring the first cells, routing them in a trial block and trying c4m-flexcell. Each row names the test or run that covers it, or,
where the part is not built yet, the issue or stage that will, and the matching row of
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - 1
     - high
     - A spread row without ``samples`` loads the plain model section, so every instance is the same and a cell whose mismatch skew breaks the bound passes.
     - Every spread and hold row has ``samples = 2`` over decks of 50 instances and takes the mean of ``ok_share``. The locked limits file already holds these rows. The post script must fail when the instances' delays spread by less than 0.1 ps.
     - Not built yet: the spread benches come with the issue that builds them (pending ``alduo:spec:*``, ``brief:study:spread``). Its post-script test must run a deck without mismatch and fail.
   * - 2
     - high
     - Inner pass-tree nodes of a CPL adder sit near VDD - Vtn, so a restore level on every node would fail fa_sd_1 and fa_dd_1.
     - The restore level applies to restored nodes only. Each circuit lists them (``Circuit.restored``) and its inner pass nodes (``Circuit.pass_nodes``).
     - ``Circuit.check_levels`` refuses at build time a restored node that drives no gate, a pass node that drives one, and an unlisted node that drives one (the rule is in doc/bench-plan.md). ``tests/test_cells.py`` breaks each part and runs the rule on every family. The bench-side test comes with the spread benches.
   * - 3
     - high
     - CI time: spread rows scaled by transistor and event count exceed the plan.
     - 50-instance decks, one rise and fall a input, adaptive time step, and stage times printed by ``.ci/run``.
     - ``.ci/run`` prints every stage's time. The spread stage is not built yet.
   * - 4
     - high
     - Characterising fa_dd_1 in every side state over the full grid costs about 18 CPU minutes a corner.
     - Side states at one grid point, the full grid in the slowest one, one deck a transition point.
     - Not built yet: the measured fa_dd_1 characterisation time comes with the characterisation issue (``brief:view:liberty``).
   * - 5
     - medium
     - Restore and skew as two rows pass with 99 and 99 good instances while only 98 do both, and an instance with no crossing can drop out.
     - One joint figure, ``ok_share``, in which a missing crossing is a miss.
     - Not built yet: post-script tests (98 of 100 fails, no crossing is a miss, unequal values in both orders) come with the spread benches.
   * - 6
     - medium
     - With w as total width, ``FingeredFet('nfet_01v8', w=1.0, l=0.15, fingers=4)`` gives 0.25 um fingers, which no model bins.
     - w is the width of each finger. Fingers under 0.42 um, lengths under 0.15 um, zero fingers and unknown models are refused before anything is drawn.
     - ``tests/test_prims.py``: ``test_user_call_gives_four_fingers_of_one_micron`` (both back-ends), ``test_invalid_parameters_are_refused`` (w 0.41, l 0.14, fingers 0, ``nokit_fet``), ``test_least_sizes_are_accepted``, ``test_refusal_comes_before_any_back_end_is_loaded``.
   * - 7
     - medium
     - Cells built through the gdstk fall back are never judged, and an explicit back-end that fails could fall back silently.
     - An explicit ``ALDUO_BACKEND`` never falls back. CI builds every cell on both back-ends and runs signoff's drc, abutment, lvs and lef on the gdstk build. Where PDKMaster cannot load, the main build is drawn with gdstk, ``build/backend`` says so, and the full signoff run is named ``alduo-gdstk``.
     - ``tests/test_prims.py``: ``test_explicit_back_end_that_cannot_load_is_an_error``, ``test_unknown_explicit_back_end_is_an_error``, ``test_fall_back_is_printed``. ``tests/test_install.py``: ``test_library_falls_back_to_gdstk_and_records_it``. CI stage ``signoff-gdstk`` (``make signoff-gdstk``). ``tests/test_cells.py::test_both_back_ends_give_the_same_abstracts``.
   * - 8
     - medium
     - The only planned block needed every row cell, so the central cells could not be routed first.
     - A first proof block, ``alduo_csa4``, of the central cells alone.
     - Not built yet: the central cells are drawn, the block is not (``brief:block:alduo_csa4``).
   * - 9
     - medium
     - Timed Verilog written at cell time could carry stale delays through ``rebuilt``.
     - ``alduo cell`` writes a functional model only. Timed models come from the Liberty in ``build/lib`` after characterisation.
     - ``cells/*.v`` are functional today. The specify-delay test comes with characterisation (``brief:view:timed-verilog``).
   * - 10
     - medium
     - One cpland2_dd_1 cannot form PL or M, which depend on three Booth bits.
     - One cplxor2_dd_1 and four cpland2_dd_1 in two levels an encoder, two for digit 0.
     - Not built yet: the 8-code encoder test and the 4096-pair check come with the generator (``brief:block:mult-generator``).
   * - 11
     - low
     - 16 row cells give 1,024 ordered abutment pairs, over the 500 of an ordinary run.
     - The full set runs with ``signoff run --release`` before a release.
     - Not run yet as a release run. With the five cells of today, signoff's ordinary abutment check placed 55 side-by-side junctions in 12 rows, inside its limit of 500.
   * - 12
     - low
     - Comparing sigma of 100 array instances with 30 runs within 30% fails a correct method about 5% of the time.
     - Within a factor of 1.5 in sigma and 10% in mean.
     - Not built yet: comes with the spread study (``brief:study:spread``).

Second review
-------------

The cases were found by reading the plan. The status column gives what was done here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 50

   * - #
     - case
     - status
     - what covers it
   * - R2-1
     - A dual-rail input whose rails arrive 100 ps apart leaves the cell with more than 100 ps of rail skew, so a chain breaks the bound.
     - holds for cplxor2_dd_1 at tt, listed
     - ``make spread-case`` (doc/spread-case.md) gives 294 of 300 good at tt, skews up to 137 ps after an A edge whose rising rail leads, listed as ``review:seed1`` to ``seed4``; other cells ``brief:case:input-skew``.
   * - R2-2
     - Functional models that read only true rails let a generator that wires a complement pin to the true net pass every check.
     - fixed in the models, generator test listed
     - Each dual-rail model drives x on every output unless every input pair is complementary. ``tests/test_cells.py::test_miswired_complement_gives_x``. The generator's own miswired-pin test waits for the generator (``brief:case:miswired-complement``).
   * - R2-3
     - The spread event list can miss the carry output and th22_1's fall.
     - not built yet, listed
     - ``brief:case:spread-events``.
   * - R2-4
     - Place and route can buffer one rail of a pair and break the skew bound unseen.
     - not built yet, listed
     - ``brief:case:routed-skew``.
   * - R2-5
     - fa_sd_1's single-rail inputs escape the slow-edge run.
     - not built yet, listed
     - ``brief:case:single-rail-slew``.
   * - R2-6
     - The kit comparison leaves out energy that CPL inputs deliver.
     - holds, not built yet, listed
     - A schematic run of cplxor2_dd_1 at tt (``studies/issue5/energy_tt.sp``) puts 16 to 20% of an edge's energy outside the cell's own VPWR. ``brief:case:input-energy``.

Measured cells and the changed plan
-----------------------------------

These findings came from the extracted central cells, a trial place and route of them, a first
use of the project as a new user would try it, and a trial of c4m-flexcell as the assembly base.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - severity
     - failing case
     - fix or reason
     - test or run that covers it
   * - 13
     - high
     - Five pins (fa_sd_1 CI, CO and S_N, fa_dd_1 B_N and CI) were ringed by their own cell's met1, so OpenROAD's detailed router found no access point (DRT-0073).
     - The cell router keeps a met1 escape beside every signal pin. ``alduo.access`` applies the router's rule (an L1M1_PR via on the pin and a 0.42 um met1 segment leaving it, both 0.14 um clear of the cell's own met1) to a LEF.
     - ``tests/test_access.py``: its own cases, then every committed ``lef/*.lef``. The routed proof is ``make block`` (issue 9, ``brief:block:alduo_csa4``).
   * - 14
     - high
     - With the least pull-ups the rail skew at ss, 1.60 V and -40 C is 123 to 139 ps before mismatch, so every spread row fails. The earlier 36 ps estimate came from a schematic at 10 fF.
     - The estimate is withdrawn. The pull-ups and the output stage are sized together over the Liberty's load range, and the sizing study must first reproduce the measured skews.
     - Not built yet: the spread rows (``alduo:spec:*-good``) and the sizing study's reproduction run (``brief:study:sizing``).
   * - 15
     - high
     - Scaled from a one-instance deck, the spread rows and characterisation need 155 to 200 CPU minutes against 120.
     - Decks set ``ngbehavior=hsa`` and ``ng_nomodcheck``, which halved the set-up of a 50-instance deck with identical results. CI's spread events hold the worst drive in about eight events.
     - ``.ci/run`` prints every stage's time; the spread and characterisation stages measure their own cost when they land.
   * - 16
     - high
     - max_transition had no owner, and at the 1.5 ns placeholder fa_sd_1 misses the 1 ns restore window at ss whatever the pull-up.
     - The sizing study sets max_transition per input and corner, characterisation reads it, and the datasheet says so where it is under 500 ps.
     - Not built yet: ``sizing/restore.toml`` limits (``brief:study:sizing``, ``brief:case:single-rail-slew``).
   * - 17
     - medium
     - Every figure used 10 fF, but skew is worst at light load (fa_dd_1 at ss: 139, 118 and 63 ps at 5, 10 and 20 fF).
     - Every spread instance runs at min_capacitance and at max_capacitance. The routed-skew check fails a net under min_capacitance.
     - Not built yet: spread benches (``alduo:spec:*-good``) and the routed-skew check (``brief:case:routed-skew``).
   * - 18
     - medium
     - A routed-skew gate would hold CI red at ss until the sizing study lands, two items later.
     - The check runs in CI from the block item on, lists its skew misses and keeps its pending row until the study lands. Its other checks gate at once.
     - Not built yet: ``make block`` (``brief:block:alduo_csa4``, ``brief:case:routed-skew``).
   * - 19
     - medium
     - The leakage case points to pfet_01v8_hvt pull-ups, which no primitive could draw.
     - FingeredFet draws pfet_01v8_hvt with hvtp on both back-ends.
     - ``signoff/prims.toml``: the hvt arrays, the hvt sweep and ``prim_pfet_hvt_beside_svt`` pass drc and lvs on both back-ends; ``tests/test_prims.py``.
   * - 20
     - medium
     - Legal sizes drew bad devices (w 0.425 broke poly.8 on PDKMaster, l 0.155 put gate edges off the 5 nm grid), and w 0.418 and l 0.148 were rounded up and accepted.
     - Sizes under the minimum or off the grid are refused before any rounding, naming the rule. Every legal size is drawn as asked, and a size sweep joins the arrays.
     - ``tests/test_prims.py`` (refusals, exact gate edges and poly extension on both back-ends); the sweep cells of ``signoff/prims.toml``.
   * - 21
     - medium
     - c4m-flexcell cannot carry the template: li1 rails inside the cell, its own taps and no VPB or VNB, full-height pins off the grid, no npc from c4m-pdk-sky130 0.2.7 (every poly contact open in LVS), and a CPL XOR that needs a 6.12 um row.
     - Devices and contacts come from c4m-pdk-sky130's layout factory, and cells are assembled by our own template and router. The README says so.
     - The trial's signoff results are recorded in the shared review; no project test, because the project does not use c4m-flexcell.
   * - 22
     - low
     - The datasheet margin was measured from the width where skew first fits, not from the smallest width that restores full swing.
     - The margin is the chosen width less that base point.
     - Not built yet: the sizing study's output (``brief:study:sizing``, ``brief:view:datasheet``).
