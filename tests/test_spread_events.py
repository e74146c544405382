import importlib.util
import math
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from alduo.char import engine, events as ev
from alduo.spread import events as search
from conftest import ROOT, need

SOURCE = ROOT / "src" / "alduo" / "spread" / "events.py"
CASES = ROOT / "tests" / "cases" / "spread_events"
COMMITTED = ROOT / "benches" / "events"
LIBERTY = ROOT / "lib" / "alduo_ss_n40C_1v60.lib"
LIMITS = ROOT / "signoff" / "alduo.limits.toml"
VDD = 1.6
LEVEL = 0.9


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def cell_of(module, name, folder):
    """A cell read from the committed ss Liberty, with an empty stand-in for its extracted netlist."""
    (folder / f"{name}.spice").write_text("")
    return module.read_cell(name, LIBERTY, folder)


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# CHECKS
# Each takes the module, so that the planted bugs below can be run through them too.
def check_choice(module):
    slow = ("slow", 1.2e-9, 120e-12)
    wide = ("wide", 1.0e-9, 150e-12)
    middle = ("middle", 1.1e-9, 130e-12)
    for order in ([slow, wide, middle], [middle, wide, slow], [wide, middle, slow]):
        slowest, widest = module.choose(order)
        assert (slowest[0], widest[0]) == ("slow", "wide")
    missed = ("missed", module.INFINITE, module.INFINITE)
    for order in ([slow, missed], [missed, slow]):
        slowest, widest = module.choose(order)
        assert (slowest[0], widest[0]) == ("missed", "missed")
    single = [("one", 0.4e-9, None), ("two", 0.5e-9, None)]
    for order in (single, single[::-1]):
        slowest, widest = module.choose(order)
        assert slowest[0] == "two" and widest is None
    with pytest.raises(module.SearchError):
        module.choose([])


def check_worst(module):
    light = module.Figures({"X": 0.8e-9}, {"X": "Q"}, {"X": 150e-12})
    heavy = module.Figures({"X": 1.1e-9}, {"X": "X"}, {"X": 40e-12})
    for runs in ({("min", "true"): light, ("max", "true"): heavy},
                 {("max", "true"): heavy, ("min", "true"): light}):
        (restore, restore_at), (skew, skew_at) = module.worst(runs, "X")
        assert (restore, restore_at) == (1.1e-9, ("max", "true"))
        assert (skew, skew_at) == (150e-12, ("min", "true"))


def check_settled(module):
    time = np.arange(0, 5e-9 + 5e-13, 1e-12)
    level = LEVEL * VDD
    for top, expected in ((level + 1e-3, True), (level - 1e-3, False)):
        wave = ramp(time, 1e-9, 2e-9, 0.0, top)
        found = module.settled(time, wave, level, math.inf, 0.5e-9, 4e-9)
        assert (found is not None) is expected
        if expected:
            assert found == pytest.approx(1e-9 + 1e-9 * level / top, abs=1e-15)
    low, high = -0.1 * VDD, 0.1 * VDD
    for bottom, expected in ((high - 1e-3, True), (high + 1e-3, False)):
        wave = ramp(time, 1e-9, 2e-9, VDD, bottom)
        assert (module.settled(time, wave, low, high, 0.5e-9, 4e-9) is not None) is expected
    # A node that leaves the band and comes back settles at its return
    glitch = np.interp(time, [0, 1e-9, 1.5e-9, 2e-9], [VDD, VDD, 1.0, VDD])
    returned = module.settled(time, glitch, level, math.inf, 0.5e-9, 4e-9)
    assert returned == pytest.approx(2e-9 - 0.5e-9 * (VDD - level) / (VDD - 1.0), abs=1e-15)
    assert module.settled(time, np.full_like(time, VDD), level, math.inf, 0.5e-9, 4e-9) == 0.5e-9


def _xor_rise(module, folder, q_top=VDD, x_top=VDD, x_n_bottom=0.0):
    """cplxor2_dd_1 with A rising at B = 0, A_N leading by 100 ps: Q reaches 1.44 V at 2.9 ns, X at 2.68 ns."""
    cell = cell_of(module, "alduo__cplxor2_dd_1", folder)
    event = next(e for e in ev.events(cell.spec.inputs, cell.spec.function)
                 if e.group.true == "A" and e.state == (("B", 0),) and e.direction == "rise")
    time = np.arange(0, 8e-9 + 5e-13, 1e-12)
    inputs = {"A": ramp(time, 1.1e-9, 3.6e-9, 0.0, VDD), "A_N": ramp(time, 1.0e-9, 3.5e-9, VDD, 0.0)}
    nodes = {"Q": ramp(time, 2.0e-9, 2.0e-9 + 1e-9 * q_top / VDD, 0.0, q_top),
             "QN": ramp(time, 2.0e-9, 2.5e-9, VDD, 0.0),
             "X": ramp(time, 2.5e-9, 2.5e-9 + 0.2e-9 * x_top / VDD, 0.0, x_top),
             "X_N": ramp(time, 2.6e-9, 2.8e-9, VDD, x_n_bottom)}
    return module.event_figures(cell, VDD, LEVEL, time, nodes, inputs, event, 1.0e-9, 7e-9)


def check_event_figures(module, folder):
    figures = _xor_rise(module, folder)
    assert figures.restore["X"] == pytest.approx(2.9e-9 - 2.35e-9, abs=1e-14)     # Q sets it, from A's crossing
    assert figures.limit["X"] == "Q"
    assert figures.restore["X_N"] == pytest.approx(2.9e-9 - 2.35e-9, abs=1e-14)
    assert figures.skew["X"] == figures.skew["X_N"] == pytest.approx(100e-12, abs=1e-14)
    assert math.isinf(_xor_rise(module, folder, q_top=LEVEL * VDD - 1e-3).restore["X"])
    assert math.isfinite(_xor_rise(module, folder, q_top=LEVEL * VDD + 1e-3).restore["X"])
    assert math.isinf(_xor_rise(module, folder, x_top=0.9 * VDD - 1e-3).restore["X"])
    assert math.isfinite(_xor_rise(module, folder, x_top=0.9 * VDD + 1e-3).restore["X"])
    assert math.isinf(_xor_rise(module, folder, x_n_bottom=0.55 * VDD).skew["X"])


def _adder_nodes(values):
    half = values["A"] ^ values["B"]
    carry = (values["A"] & values["B"]) | (values["CI"] & half)
    return {"H": half, "H_N": 1 - half, "SX": half ^ values["CI"], "SX_N": 1 - (half ^ values["CI"]),
            "KX": carry, "KX_N": 1 - carry}


def check_node_levels(module, folder):
    expected = {
        "alduo__cplxor2_dd_1": lambda v: {"Q": v["A"] ^ v["B"], "QN": 1 - (v["A"] ^ v["B"])},
        "alduo__fa_dd_1": _adder_nodes,
        "alduo__fa_sd_1": lambda v: dict(_adder_nodes(v), B_N=1 - v["B"]),
        "alduo__buf_8": lambda v: {"XB": 1 - v["A"]},
    }
    for name, levels in expected.items():
        cell = cell_of(module, name, folder)
        for values in ev.states(cell.spec.inputs):
            found = module.expected_levels(cell, values)
            assert {node: found[node] for node in cell.circuit.restored} == levels(values), (name, values)


def _toy(module, function):
    spec = engine.CellSpec("toy", "", ["A", "B"], list(function), function, [], "", ())
    return module.Cell(spec, None, {"A": 1.5, "B": 1.5}, {"min": 1.0, "max": 20.0}, "min_capacitance")


def _toy_figures(module, cell):
    found = {}
    for k, event in enumerate(ev.events(cell.spec.inputs, cell.spec.function)):
        figures = module.Figures({o: 1e-9 + k * 1e-12 for o in cell.spec.outputs},
                                 {o: o for o in cell.spec.outputs}, {})
        found[event] = {("min", "true"): figures, ("max", "true"): figures}
    return found


def check_unswitched_edge(module):
    cell = _toy(module, {"X": "A ^ B", "Y": "A & B & 0"})
    with pytest.raises(module.SearchError, match="no event switches Y to rise"):
        module.select(cell, _toy_figures(module, cell))
    cell = _toy(module, {"X": "A ^ B", "Y": "A & B"})
    picks, rows = module.select(cell, _toy_figures(module, cell))
    assert {(row[0], row[1]) for row in rows} == {("X", "rise"), ("X", "fall"), ("Y", "rise"), ("Y", "fall")}


def check_switch_cover(module):
    cell = _toy(module, {"X": "A & B"})
    every = ev.events(cell.spec.inputs, cell.spec.function)
    rise = next(e for e in every if e.outputs == (("X", "rise"),))
    fall = next(e for e in every if e.outputs == (("X", "fall"),))
    module.check_switches(cell.spec, [rise, fall])
    for partial in ([rise], [fall], [rise, rise]):
        with pytest.raises(module.SearchError, match="do not switch X"):
            module.check_switches(cell.spec, partial)


def check_missing_inputs(module, folder):
    netlists = folder / "extracted"
    netlists.mkdir()
    with pytest.raises(module.SearchError, match="no extracted netlist"):
        module.read_cell("alduo__fa_dd_1", LIBERTY, netlists)
    (netlists / "alduo__fa_dd_1.spice").write_text("")
    with pytest.raises(module.SearchError, match="no Liberty"):
        module.read_cell("alduo__fa_dd_1", folder / "none.lib", netlists)
    text = LIBERTY.read_text()
    garbled = folder / "garbled.lib"
    garbled.write_text(text.replace("cell (alduo__fa_dd_1) {", "cell (alduo__fa_dd_1) {{", 1))
    with pytest.raises(module.SearchError, match="cannot be parsed"):
        module.read_cell("alduo__fa_dd_1", garbled, netlists)
    cut = folder / "cut.lib"
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(module.SearchError, match="cannot be parsed"):
        module.read_cell("alduo__fa_dd_1", cut, netlists)
    bare = folder / "bare.lib"
    bare.write_text("\n".join(line for line in text.splitlines() if " max_transition :" not in line) + "\n")
    with pytest.raises(module.SearchError, match="no max_transition"):
        module.read_cell("alduo__fa_dd_1", bare, netlists)
    word = folder / "word.lib"
    word.write_text(text.replace("max_capacitance : 0.02;", "max_capacitance : twenty;", 1))
    with pytest.raises(module.SearchError):
        module.read_cell("alduo__cplxor2_dd_1", word, netlists)
    other = folder / "other.lib"
    other.write_text(text.replace("cell (alduo__fa_dd_1) {", "cell (alduo__fa_dd_9) {", 1))
    with pytest.raises(module.SearchError, match="holds no cell"):
        module.read_cell("alduo__fa_dd_1", other, netlists)


CHECKS = [check_choice, check_worst, check_settled, check_unswitched_edge, check_switch_cover]
FOLDER_CHECKS = [check_event_figures, check_node_levels, check_missing_inputs]


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_search(check):
    check(search)


@pytest.mark.parametrize("check", FOLDER_CHECKS, ids=lambda c: c.__name__)
def test_search_on_files(check, tmp_path):
    check(search, tmp_path)


def test_limits_parameters(tmp_path):
    entry, params = search.corner_of(LIMITS, "ss")
    assert (entry.corner.vdd, params) == (1.6, {"skew_bound_ps": 100.0, "restore_window_ns": 1.0, "restore_level": 0.9})
    text = LIMITS.read_text()
    for damage in ("", ", restore_level = 0", ', restore_level = "0.9"'):
        broken = tmp_path / "limits.toml"
        broken.write_text(text.replace(", restore_level = 0.9}", damage + "}"))
        with pytest.raises(search.SearchError, match="restore_level"):
            search.corner_of(broken, "ss")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("[[corner]]", "[[corner]", 1))
    with pytest.raises(search.SearchError, match="cannot be read"):
        search.corner_of(garbled, "ss")
    with pytest.raises(search.SearchError, match="no corner nokit"):
        search.corner_of(LIMITS, "nokit")
    with pytest.raises(search.SearchError, match="no limits file"):
        search.corner_of(tmp_path / "none.toml", "ss")


def test_the_command_fails_without_its_inputs(tmp_path, capsys):
    out = tmp_path / "events"
    common = ["-o", str(out), "--work", str(tmp_path / "work"), "--limits", str(LIMITS)]
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    assert search.main(common + ["--liberty", str(LIBERTY), "--extracted", str(netlists)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    for name in search.CELLS:
        (netlists / f"{name}.spice").write_text("")
    assert search.main(common + ["--liberty", str(tmp_path / "none.lib"), "--extracted", str(netlists)]) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert not out.exists()


# COMMITTED EVENT LISTS
def _listed(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    family, circuit = search.circuit_of(data["cell"])
    every = ev.events(circuit.inputs, family.FUNCTION)
    chosen = []
    for item in data["event"]:
        state = tuple(sorted(item["state"].items(), key=lambda kv: circuit.inputs.index(kv[0])))
        match = [e for e in every if e.group.true == item["pin"] and e.direction == item["direction"]
                 and e.state == state]
        assert len(match) == 1, item
        assert item["why"]
        chosen.append(match[0])
    return data["cell"], circuit, family, chosen


@pytest.mark.parametrize("name", search.CELLS)
def test_committed_list_switches_every_output_both_ways(name):
    path = COMMITTED / f"{name}.toml"
    assert path.read_text().startswith("# Generated by python -m alduo.spread.events at ss,")
    cell, circuit, family, chosen = _listed(path)
    assert cell == name
    spec = engine.CellSpec(name, "", list(circuit.inputs), list(circuit.outputs), dict(family.FUNCTION), [], "", ())
    search.check_switches(spec, chosen)


def test_committed_lists_are_the_search_output(tmp_path):
    """The search run again on build/ writes the committed lists exactly (about 45 CPU s of ngspice)."""
    need("ngspice")
    out = tmp_path / "events"
    status = search.main(["-o", str(out), "--work", str(tmp_path / "work"), "--limits", str(LIMITS),
                          "--extracted", str(ROOT / "build" / "extracted"),
                          "--liberty", str(ROOT / "build" / "lib" / "alduo_ss_n40C_1v60.lib")])
    assert status == 0, "the search cannot run; it needs build/lib and build/extracted from 'make lib'"
    for name in search.CELLS:
        assert (out / f"{name}.toml").read_text() == (COMMITTED / f"{name}.toml").read_text(), name


# PLANTED BUGS
# Each patch is applied to a copy of the search module, and the checks named must fail on the copy.
PLANTED = {
    "fastest_restore.patch": [check_choice],
    "least_skew.patch": [check_choice],
    "best_run.patch": [check_worst],
    "end_outside_settles.patch": [check_settled, check_event_figures],
    "earlier_rail.patch": [check_event_figures],
    "any_sense_covers.patch": [check_switch_cover],
    "unswitched_edge_skipped.patch": [check_unswitched_edge],
    "pfet_on_high.patch": [check_node_levels],
    "missing_netlist_passes.patch": [check_missing_inputs],
    "default_transition.patch": [check_missing_inputs],
}


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_a_planted_bug_is_caught(tmp_path, patch):
    need("patch")
    copy = tmp_path / "src" / "alduo" / "spread" / "events.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(SOURCE, copy)
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    module = load(copy, f"spread_events_{patch.split('.')[0]}")
    for check in PLANTED[patch]:
        folder = tmp_path / check.__name__
        folder.mkdir()
        # A check fails by an assertion, by a refusal that did not come, or by an error
        with pytest.raises((Exception, pytest.fail.Exception)):
            check(module, folder) if check in FOLDER_CHECKS else check(module)
