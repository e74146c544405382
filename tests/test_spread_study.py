import importlib.util
import io
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from alduo.char import events as ev
from alduo.spread import deck as decks
from alduo.spread import study
from conftest import ROOT, need

SOURCE = ROOT / "src" / "alduo" / "spread" / "study.py"
CASES = ROOT / "tests" / "cases" / "spread_study"
LIMITS = ROOT / "signoff" / "alduo.limits.toml"
LIBERTY = ROOT / "lib"          # the committed copy of build/lib


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def record(module, edge="sharp", seed=1, skews=(), bad=(), failed=None, corner="ss", temp=-40, phase=0, offset=0.0):
    """A run's record; its operating-point levels spread over the instances, alike in every deck of a seed."""
    run = module.Run("alduo__cplxor2_dd_1", corner, temp, edge, phase, seed)
    misses = [(k, 0, "A rise (B=0) at min load", "skew X/X_N", "120.0 ps") for k in bad]
    levels = {"X": [1e-7 * (k + seed) + offset for k in range(len(skews))],
              "X_N": [1.8 - 1e-7 * k for k in range(len(skews))]}
    return module.Record(run, failed=failed, instances=len(skews), bad=sorted(bad), worst_skews_ps=list(skews),
                         misses=misses, worst_events=[f"slot of instance {k}" for k in range(len(skews))],
                         initial=levels)


def standard(count):
    """count values of mean 0 and sample standard deviation 1."""
    values = np.linspace(-1.0, 1.0, count)
    values -= values.mean()
    return values / values.std(ddof=1)


def sample(mean, std, count):
    return mean + std * standard(count)


# CHECKS
# Each takes the module, so that the planted bugs below can be run through them too.
def check_full_list(module):
    for cell in study.CELLS:
        family, circuit = decks.circuit_of(cell)
        listed = module.full_events(circuit.inputs, family.FUNCTION)
        every = {(e.group.true, e.direction, e.state) for e in ev.events(circuit.inputs, family.FUNCTION)}
        found = [(e.pin, e.direction, tuple(sorted(e.state.items()))) for e in listed]
        assert len(found) == len(set(found)) == len(every)
        assert set(found) == {(pin, direction, tuple(sorted(state))) for pin, direction, state in every}

        # One closed walk: each event starts where the one before it ended
        def before(e):
            return dict(e.state, **{e.pin: 0 if e.direction == "rise" else 1})

        def after(e):
            return dict(e.state, **{e.pin: 1 if e.direction == "rise" else 0})

        for first, second in zip(listed, listed[1:] + listed[:1]):
            assert after(first) == before(second)

        # Both leads of a pair at both loads, and no moves between the events
        groups = ev.groups(circuit.inputs)
        pairs = {g.true for g in groups if g.complement}
        seen = set()
        for phase in module.phases(circuit):
            slots = decks.schedule(groups, listed, ("min", "max"), phase)
            assert len(slots) == 2 * len(listed) and all(s.listed is not None for s in slots)
            seen |= {(s.listed, s.load, s.lead) for s in slots}
        for index, event in enumerate(listed):
            leads = [event.pin, event.pin + "_N"] if event.pin in pairs else [None]
            for load in ("min", "max"):
                for lead in leads:
                    assert (index, load, lead) in seen, (cell, event, load, lead)


def check_summary(module):
    sharp = record(module, "sharp", 1, skews=[90.0, 140.0, 60.0], bad=[1])
    slow = record(module, "max_transition", 1, skews=[95.0, 120.0, 80.0], bad=[2])
    other = record(module, "sharp", 2, skews=[70.0, 75.0, 130.0])
    for order in ([sharp, slow, other], [other, slow, sharp], [slow, sharp, other]):
        rows = module.summarise(order, instances_per_run=3)
        assert len(rows) == 1
        row = rows[0]
        assert row.instances == 6 and row.good == 4 and math.isclose(row.ok_share, 4 / 6)
        assert row.skew_max_ps == 140.0 and row.skew_max_at.startswith("seed 1, instance 1, sharp")
        assert row.skew_max_at.endswith("slot of instance 1") and not row.problems
        assert sorted(row.skews_ps) == [70.0, 75.0, 80.0, 95.0, 130.0, 140.0]
        assert math.isclose(row.skew_p99_ps, np.percentile([70, 75, 80, 95, 130, 140], 99))
        assert row.by_figure == {"skew X/X_N": (2, 2)}

    # The same instance missed in both decks of its seed is one instance, two samples
    twice = [record(module, "sharp", 1, skews=[1.0, 2.0], bad=[0]),
             record(module, "max_transition", 1, skews=[3.0, 4.0], bad=[0])]
    for order in (twice, twice[::-1]):
        row = module.summarise(order, instances_per_run=2)[0]
        assert row.good == 1 and row.by_figure == {"skew X/X_N": (2, 1)}
        assert row.skew_max_ps == 4.0 and "max_transition" in row.skew_max_at


def check_seeds_and_pins(module):
    """Good instances of each seed, and each rail's edges over the decks, whichever deck comes first."""
    first = record(module, "max_transition", 1, skews=[50.0, 60.0, 70.0], bad=[0, 2])
    second = record(module, "max_transition", 1, skews=[50.0, 60.0, 70.0], bad=[2], phase=1)
    third = record(module, "max_transition", 2, skews=[50.0, 60.0, 70.0])
    first.pin_edges_ns = {"A": [0.25, 0.29], "B": [0.80, 0.85]}
    second.pin_edges_ns = {"A": [0.26, 0.31], "B": [0.79, 0.84]}
    third.pin_edges_ns = {"A": [0.27, 0.28], "B": [0.81, 0.82]}
    for order in ([first, second, third], [third, second, first]):
        row = module.summarise(order, instances_per_run=3)[0]
        assert row.seeds == {1: 1, 2: 3}
        assert row.pin_edges_ns == {"A": (0.25, 0.31), "B": (0.79, 0.85)}


def check_edge_problems(module):
    row = module.Row("alduo__cplxor2_dd_1", "tt", 25, 2, [])
    for greatest, fails in ((0.3001, True), (0.2999, False), (0.3, False)):
        row.pin_edges_ns = {"A": (0.25, greatest), "A_N": (0.25, 0.29)}
        found = module.edge_problems(row, {"A": 0.3, "A_N": 0.3})
        assert bool(found) is fails, (greatest, found)
        assert all("A_N" not in problem for problem in found)
    row.pin_edges_ns = {"A": (0.25, 0.29)}
    found = module.edge_problems(row, {"A": 0.3, "A_N": 0.3})
    assert found == ["no edge of A_N was measured at the pins"]


def check_seeds_option(module):
    assert module.seeds_of("1,2") == (1, 2)
    assert module.seeds_of("1-6") == (1, 2, 3, 4, 5, 6)
    assert module.seeds_of("7, 2-3") == (7, 2, 3)
    assert module.seeds_of("4-4") == (4,)
    for garbled in ("", "0", "-1", "3-1", "1,1", "1-3,2", "1-", "nokit", "1;2", "1.5"):
        with pytest.raises(module.StudyError):
            module.seeds_of(garbled)


def check_failed_run(module):
    good = record(module, "sharp", 1, skews=[50.0, 60.0])
    broken = record(module, "max_transition", 1, failed="StudyError: ngspice failed")
    for order in ([good, broken], [broken, good]):
        row = module.summarise(order, instances_per_run=2)[0]
        assert row.failed and row.ok_share is None and row.skew_p99_ps is None
    short = record(module, "max_transition", 1, skews=[50.0])
    row = module.summarise([good, short], instances_per_run=2)[0]
    assert row.problems and row.ok_share is None
    row = module.summarise([good], instances_per_run=2, expected={("alduo__cplxor2_dd_1", "ss", -40): 2})[0]
    assert row.problems and row.ok_share is None


def check_shared_draws(module):
    """Decks of one seed whose levels differ by as much as the instances spread do not share their draws."""
    first = record(module, "sharp", 1, skews=[50.0, 60.0, 70.0])
    for offset, shared in ((1e-9, True), (1e-7, False)):
        second = record(module, "max_transition", 1, skews=[55.0, 65.0, 75.0], offset=offset)
        for order in ([first, second], [second, first]):
            row = module.summarise(order, instances_per_run=3)[0]
            assert (row.ok_share is not None) is shared, (offset, row.problems)
    lacking = record(module, "max_transition", 1, skews=[55.0, 65.0, 75.0])
    lacking.initial = {}
    for order in ([first, lacking], [lacking, first]):
        assert module.summarise(order, instances_per_run=3)[0].ok_share is None


def check_agreement(module):
    base = sample(200.0, 10.0, 100)
    for std, agrees in ((14.9, True), (15.1, False), (10.0 / 1.49, True), (10.0 / 1.51, False)):
        runs = sample(200.0, std, 30)
        for first, second in ((base, runs), (runs, base)):
            assert module.agreement(first, second).agrees is agrees, (std, agrees)
    for mean, agrees in ((219.8, True), (220.2, False), (200.0 / 1.099, True), (200.0 / 1.101, False)):
        runs = sample(mean, 10.0, 30)
        for first, second in ((base, runs), (runs, base)):
            assert module.agreement(first, second).agrees is agrees, (mean, agrees)
    for garbled in ([], [5.0], [5.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(module.StudyError):
            module.agreement(base, garbled)
        with pytest.raises(module.StudyError):
            module.agreement(garbled, base)
    with pytest.raises(module.StudyError):
        module.agreement(base, sample(-5.0, 1.0, 30))


def check_corners(module, tmp_path):
    corners, params = module.corners_of(LIMITS)
    assert [(c.name, c.vdd, c.listed) for c in corners.values()] == [
        ("tt", 1.8, True), ("ss", 1.6, True), ("ff", 1.8, False), ("sf", 1.8, False), ("fs", 1.8, False)]
    assert params == {"skew_bound_ps": 100.0, "restore_window_ns": 1.0, "restore_level": 0.9}

    text = LIMITS.read_text()
    moved = tmp_path / "moved.toml"
    moved.write_text(text.replace("vdd = 1.6\n", "vdd = 1.55\n"))
    assert module.corners_of(moved)[0]["ss"].vdd == 1.55

    bad = {
        "no_level.toml": text.replace(", restore_level = 0.9}", "}", 1),
        "differing.toml": text.replace("skew_bound_ps = 100", "skew_bound_ps = 90", 1),
        "garbled.toml": text.replace("[[corner]]", "[[corner]", 1),
    }
    for name, content in bad.items():
        (tmp_path / name).write_text(content)
        with pytest.raises(module.StudyError):
            module.corners_of(tmp_path / name)
    with pytest.raises(module.StudyError):
        module.corners_of(tmp_path / "absent.toml")
    with pytest.raises(module.StudyError):
        module.corners_of(LIMITS, ["tt", "nokit"])


def check_command_fails(module, tmp_path):
    """Every deck of buf_8 at tt fails in ngspice, on an empty netlist, so the command must fail."""
    need("ngspice")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "alduo__buf_8.spice").write_text("* an empty netlist, so that every run fails\n")
    doc = tmp_path / "spread.md"
    shown = io.StringIO()
    code = module.main(["--only", "buf_8:tt:25", "--workers", "2", "--lib", str(LIBERTY), "--extracted",
                        str(extracted), "--work", str(tmp_path / "work"), "--doc", str(doc), "--no-compare"], shown)

    # Two seeds of max_transition decks, the default edges, out of 180 in the full study
    assert "2 decks of 50 instances on 2 workers (180 in the full study)" in shown.getvalue()
    assert shown.getvalue().count("FAILED alduo__buf_8 tt 25 C max_transition") == 2
    assert "| alduo__buf_8 | tt | 25 | failed |" in doc.read_text()
    assert code == 1


def check_selection(module):
    circuits = {cell: decks.circuit_of(cell)[1] for cell in module.CELLS}

    # Seeds x edges x lead phases; fa_sd_1 and buf_8 have no input pair, so one lead phase
    full = module.plan(circuits, module.CORNERS, module.TEMPERATURES)
    assert {r.edge for r in full} == {"max_transition"}
    assert len(full) == (2 * 2 + 2 + 2 * 2 + 2) * 5 * 3
    both = module.plan(circuits, module.CORNERS, module.TEMPERATURES, edges=("sharp", "max_transition"))
    assert len(both) == 2 * len(full)

    picked = module.selected(full, ["cplxor2_dd_1:*:*", "fa_dd_1:ss:-40"])
    assert {(r.cell, r.corner, r.temp) for r in picked if r.cell == "alduo__fa_dd_1"} == {("alduo__fa_dd_1", "ss", -40)}
    assert len(picked) == 4 * 15 + 4
    assert len(module.selected(full, ["*_dd_1:ss:-40", "fa_dd_1:ss:-40"])) == 8
    for garbled in (["fa_dd_1:ss"], ["nokit:*:*"], ["cplxor2_dd_1:*:*", "nokit:*:*"],
                    ["fa_dd_1:ss:-40", "fa_dd_1:nokit:25"], ["fa_dd_1:ss:40"]):
        with pytest.raises(module.StudyError):
            module.selected(full, garbled)


def check_edges(module):
    assert module.edges_of("max_transition") == ("max_transition",)
    assert module.edges_of("max_transition,sharp") == module.edges_of("sharp, max_transition") == module.EDGES
    for garbled in ("", "nokit", "sharp,nokit", "sharp,sharp", "sharp,", "sharp;max_transition"):
        with pytest.raises(module.StudyError):
            module.edges_of(garbled)


def check_estimate(module):
    def timed(cell, edge, cpu, failed=None):
        found = module.Record(module.Run(cell, "tt", 25, edge, 0, 1), failed=failed)
        found.cpu_s = cpu
        return found

    xor, buf = "alduo__cplxor2_dd_1", "alduo__buf_8"
    full = [module.Run(cell, "ss", 100, "max_transition", 0, seed) for cell in (xor, buf) for seed in (1, 2, 3)]
    records = [timed(xor, "max_transition", 40.0), timed(xor, "max_transition", 60.0),
               timed(buf, "max_transition", 10.0), timed(buf, "max_transition", 0.5, failed="StudyError: ngspice"),
               timed(buf, "sharp", 900.0)]
    for order in (records, records[::-1]):
        cpu, text = module.estimate(order, full, [3, 6], extra_s=30.0)
        assert cpu == pytest.approx(3 * 50.0 + 3 * 10.0 + 30.0)
        assert "3 workers" in text and "6 workers" in text

    # A cell or edge of the plan without a measured deck leaves the time unknown
    for plan in (full + [module.Run("alduo__fa_dd_1", "tt", 25, "max_transition", 0, 1)],
                 full + [module.Run(buf, "tt", 25, "sharp", 0, 1), module.Run(xor, "tt", 25, "sharp", 0, 1)]):
        cpu, text = module.estimate(records, plan, 3)
        assert cpu is None and "unknown" in text
    assert module.estimate([], full, 3)[0] is None


def check_header(module):
    corners, params = module.corners_of(LIMITS)
    text = module.runnable("Spread bench title\n* body\n", corners["sf"], 100, 7, params, "cell.spice")
    lines = text.splitlines()
    assert lines[0] == "Spread bench title" and lines[-1] == "* body"
    assert lines[1].endswith("/sky130A/libs.tech/combined/sky130.lib.spice sf_mm") and lines[1].startswith(".lib ")
    assert ".option seed=7" in lines and ".temp 100" in lines and ".param vdd=1.8" in lines
    assert ".param skew_bound_ps=100 restore_window_ns=1 restore_level=0.9" in lines
    env = module.environment("run", corners["ss"], -40, 2, params)
    assert env["SIGNOFF_SEED"] == "2" and env["SIGNOFF_VDD"] == "1.6" and env["SIGNOFF_RESTORE_LEVEL"] == "0.9"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """A max_transition deck of cplxor2_dd_1 with its full event list, from the committed Liberty."""
    folder = tmp_path_factory.mktemp("events")
    family, circuit = decks.circuit_of("alduo__cplxor2_dd_1")
    listed = study.full_events(circuit.inputs, family.FUNCTION)
    (folder / "alduo__cplxor2_dd_1.toml").write_text(study.events_text("alduo__cplxor2_dd_1", listed))
    bench = decks.load_bench("alduo__cplxor2_dd_1", folder, LIBERTY, instances=2)
    slots = decks.schedule(ev.groups(circuit.inputs), bench.events, bench.loads)
    return decks.deck_text(bench, slots)


def check_sharpen(module, text):
    sharp = module.sharpen(text)
    lines = sharp.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt spread_driver ")))
    end = lines.index(".ends spread_driver")
    body = lines[start + 1:end]
    assert [line.split()[0] for line in body] == ["xn", "xp", "bsharp"]
    gain = decks.STEP_NS / (module.SHARP_NS / 0.6)
    assert f"{gain:.6g}*(v(in,vgnd)" in body[2]
    original = text.splitlines()
    assert lines[:start + 1] == original[:start + 1]
    assert lines[end:] == original[original.index(".ends spread_driver"):]
    # The driver that it replaces must be the one it knows
    for changed in (text.replace("redge out pin", "rother out pin"), text.replace(".ends spread_driver", ".ends")):
        with pytest.raises(module.StudyError):
            module.sharpen(changed)


def sharp_edge_ps(module, tmp_path):
    """The 20-80% edge that the sharp driver's source gives for the deck's input PWL."""
    need("ngspice")
    gain = decks.STEP_NS / (module.SHARP_NS / 0.6)
    deck = "\n".join([
        "sharp driver edge", "vdd vpwr 0 1.8",
        f"vin in 0 pwl(0 0 1n 0 {1 + decks.STEP_NS}n 1.8)",
        module.sharpen(".subckt spread_driver in pin vpwr vgnd cedge=1f\nxn out in vgnd vgnd n\nxp out in vpwr vpwr p\n"
                       "redge out pin 1\ncedge pin vgnd {cedge}\n.ends spread_driver\n")
        .replace("xn out in vgnd vgnd n\n", "").replace("xp out in vpwr vpwr p\n", ""),
        "x1 in pin vpwr 0 spread_driver",
        ".tran 0.1p 2n", ".meas tran t80 when v(pin)=1.44 fall=1", ".meas tran t20 when v(pin)=0.36 fall=1", ".end"])
    (tmp_path / "edge.sp").write_text(deck)
    found = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    values = {line.split()[0]: float(line.split()[2]) for line in found.splitlines() if line.startswith(("t80", "t20"))}
    assert gain > 1
    return (values["t20"] - values["t80"]) * 1e12


# TESTS OF THE PRODUCT
def test_full_list():
    check_full_list(study)


def test_summary_takes_the_worst_in_either_order():
    check_summary(study)


def test_good_instances_a_seed_and_edges_a_rail():
    check_seeds_and_pins(study)


def test_an_edge_past_max_transition_is_a_problem():
    check_edge_problems(study)


def test_seeds_option():
    check_seeds_option(study)


def test_a_failed_run_gives_no_figures():
    check_failed_run(study)


def test_decks_of_a_seed_share_their_draws():
    check_shared_draws(study)


def test_array_against_runs_limits():
    check_agreement(study)


def test_corners_and_parameters(tmp_path):
    check_corners(study, tmp_path)


def test_deck_header():
    check_header(study)


def test_sharp_driver_text(written):
    check_sharpen(study, written)


def test_sharp_driver_edge(tmp_path):
    assert sharp_edge_ps(study, tmp_path) == pytest.approx(study.SHARP_NS * 1e3, abs=0.1)


def test_a_run_that_ngspice_fails_is_a_failed_record(tmp_path):
    need("ngspice")
    corners, params = study.corners_of(LIMITS)
    run = study.Run("alduo__buf_8", "tt", 25, "sharp", 0, 1)
    deck = "Broken deck\nx0 a b alduo__nothing\n.control\ntran 1p 1n\nwrite spread.raw\n.endc\n.end\n"
    env = study.environment(tmp_path / "run", corners["tt"], 25, 1, params)
    found = study.execute((run, deck, ["set num_threads=1"], env, False))
    assert found.failed and "ngspice failed" in found.failed
    assert (tmp_path / "run" / "record.json").is_file()
    assert study.summarise([found], instances_per_run=50)[0].ok_share is None


def test_the_command_fails_on_a_failed_run(tmp_path):
    check_command_fails(study, tmp_path)


def test_only_picks_the_runs_of_its_patterns():
    check_selection(study)


def test_edges_option():
    check_edges(study)


def test_full_study_estimate():
    check_estimate(study)


def test_the_command_fails_without_its_inputs(tmp_path):
    args = ["--only", "buf_8:tt:25", "--work", str(tmp_path / "w"),
            "--doc", str(tmp_path / "spread.md"), "--no-compare"]
    assert study.main(args + ["--extracted", str(tmp_path / "none"), "--lib", str(LIBERTY)]) == 1
    (tmp_path / "alduo__buf_8.spice").write_text("* a stand-in netlist\n")
    assert study.main(args + ["--extracted", str(tmp_path), "--lib", str(tmp_path / "none")]) == 1
    assert study.main(args + ["--limits", str(tmp_path / "none.toml")]) == 1
    assert study.main(args[2:] + ["--only", "buf_8:nokit:25"]) == 1
    assert study.main(args[2:] + ["--only", "buf_8:tt"]) == 1
    assert study.main(args + ["--edges", "nokit"]) == 1
    assert not (tmp_path / "spread.md").exists()


# PLANTED BUGS
# Each patch is applied to a copy of the study module, and the checks named must fail on the copy.
PLANTED = {
    "one_lead.patch": [check_full_list],
    "rise_only.patch": [check_full_list],
    "least_skew.patch": [check_summary],
    "failed_counts.patch": [check_failed_run],
    "std_one_way.patch": [check_agreement],
    "draws_unchecked.patch": [check_shared_draws],
    "mean_unchecked.patch": [check_agreement],
    "default_supply.patch": [check_corners],
    "no_mismatch_section.patch": [check_header],
    "short_sharp_edge.patch": [check_sharpen, sharp_edge_ps],
    "failed_run_exits_zero.patch": [check_command_fails],
    "both_edges_default.patch": [check_selection, check_command_fails],
    "unmatched_pattern.patch": [check_selection],
    "unknown_edge_dropped.patch": [check_edges],
    "edge_limit_loose.patch": [check_edge_problems],
    "seed_counts_pooled.patch": [check_seeds_and_pins],
    "estimate_counts_failed.patch": [check_estimate],
}


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_a_planted_bug_is_caught(tmp_path, written, patch):
    need("patch")
    copy = tmp_path / "src" / "alduo" / "spread" / "study.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(SOURCE, copy)
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    module = load(copy, f"spread_study_{patch.split('.')[0]}")
    for check in PLANTED[patch]:
        arguments = {check_corners: (tmp_path,), check_sharpen: (written,), sharp_edge_ps: (tmp_path,),
                     check_command_fails: (tmp_path,)}
        # A pytest.raises that sees nothing raised fails with pytest.fail.Exception
        with pytest.raises((AssertionError, KeyError, pytest.fail.Exception)):
            value = check(module, *arguments.get(check, ()))
            if check is sharp_edge_ps:
                assert value == pytest.approx(study.SHARP_NS * 1e3, abs=0.1)
