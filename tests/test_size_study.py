import importlib.util
import math
import shutil
import subprocess
import sys

import pytest

from alduo.size import bench, reproduce, sweep
from alduo.size.edit import Size
from alduo.spread import events as search
from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "size"
LIMITS = ROOT / "signoff" / "alduo.limits.toml"
LIBERTY = ROOT / "lib" / "alduo_ss_n40C_1v60.lib"
XOR = CASES / "cplxor2.spice"
BOUND, WINDOW = 100e-12, 1e-9


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def outcome(module, figures):
    """An outcome of (event, restore by output, skew by output) triples."""
    found = module.Outcome(module.Variant("toy", None, None, "toy"), module.Condition(0.1, 5.0))
    for event, restore, skew in figures:
        found.results.append(module.Result(event, search.Figures(restore, {o: o for o in restore}, skew), 0.0))
    return found


def figure(skew_ps, restore_ns):
    return sweep.Figure(skew_ps * 1e-12, "here", restore_ns * 1e-9, "there")


# CHECKS
# Each takes the module that it checks, so that the planted bugs below can be run through them too.
def check_worst(module):
    late = ("late", {"X": 0.9e-9, "X_N": 0.9e-9}, {"X": 80e-12, "X_N": 80e-12})
    skewed = ("skewed", {"X": 0.5e-9, "X_N": 0.4e-9}, {"X": 120e-12, "X_N": 120e-12})
    for order in ([late, skewed], [skewed, late]):
        found = outcome(module, order)
        assert found.worst_skew()[:2] == (120e-12, "skewed")
        assert found.worst_restore()[:2] == (0.9e-9, "late")
    missed = ("missed", {"X": math.inf, "X_N": 0.3e-9}, {"X": math.inf, "X_N": math.inf})
    for order in ([late, missed], [missed, late]):
        found = outcome(module, order)
        assert found.worst_skew()[:2] == (math.inf, "missed")
        assert found.worst_restore()[:3] == (math.inf, "missed", "X")
    with pytest.raises(module.BenchError, match="no event switched"):
        outcome(module, [("single", {"Y": 0.2e-9}, {})]).worst_skew()
    with pytest.raises(module.BenchError, match="no event was measured"):
        outcome(module, []).worst_restore()


def check_tolerance(module):
    assert module.within(135.29, 123) and module.within(110.71, 123)
    assert not module.within(135.31, 123) and not module.within(110.69, 123)
    assert module.within(123, 123)


def check_summary(module):
    choice = module.Choice("drawn", "svt", 0.63)
    for skew, passes in ((99.99, True), (100.01, False)):
        assert module.summarize(choice, {"a": figure(skew, 0.5)}, BOUND, WINDOW).passes is passes
    for restore, passes in ((0.9999, True), (1.0001, False)):
        assert module.summarize(choice, {"a": figure(20, restore)}, BOUND, WINDOW).passes is passes
    assert not module.summarize(choice, {"a": figure(math.inf, 0.5)}, BOUND, WINDOW).passes
    assert not module.summarize(choice, {"a": figure(20, math.inf)}, BOUND, WINDOW).passes
    light, heavy = figure(90, 0.4), figure(30, 0.95)
    for figures in ({"light": light, "heavy": heavy}, {"heavy": heavy, "light": light}):
        summary = module.summarize(choice, figures, BOUND, WINDOW)
        assert (summary.skew, summary.restore) == (90e-12, 0.95e-9)
        assert summary.margin == pytest.approx(10e-12)        # the bound's 10 ps against the window's 50 ps
    with pytest.raises(module.BenchError):
        module.summarize(choice, {}, BOUND, WINDOW)


def _summary(module, width, margin, passes=True):
    return module.Summary(module.Choice("drawn", "svt", width), 0.0, 0.0, passes, margin)


def check_pick(module):
    wide, narrow = _summary(module, 0.84, 0.3), _summary(module, 0.55, 0.2)
    for order in ([wide, narrow], [narrow, wide]):
        assert module.pick(order) is wide
    failing = _summary(module, 1.26, 0.5, passes=False)
    for order in ([failing, narrow], [narrow, failing]):
        assert module.pick(order) is narrow
    assert module.pick([failing]) is None and module.pick([]) is None
    same = _summary(module, 1.05, 0.3)
    for order in ([same, wide], [wide, same]):
        assert module.pick(order) is wide


def check_selected(module):
    least = module.BASELINE
    svt, hvt = module.Choice("strong", "svt", 0.84), module.Choice("strong", "hvt", 1.26)
    results = {"cell": {least: {"a": figure(150, 0.8)}, svt: {"a": figure(70, 0.9)}, hvt: {"a": figure(95, 0.7)}}}
    params = {"skew_bound_ps": 100, "restore_window_ns": 1}
    rows = module.selected(results, params)["cell"]
    assert [(role, s.choice) for role, s in rows] == [("least size", least), ("most margin", svt), ("best hvt", hvt)]
    # Nothing passes: the closest miss and the other flavour's closest
    results = {"cell": {least: {"a": figure(150, 0.8)}, svt: {"a": figure(70, 1.04)}, hvt: {"a": figure(160, 0.7)}}}
    rows = module.selected(results, params)["cell"]
    assert [(role, s.choice) for role, s in rows] == [("least size", least), ("closest, fails", svt),
                                                      ("best hvt, fails", hvt)]


# PLANTED BUGS
PLANTED = {
    "bench.py": {"least_skew.patch": check_worst, "first_restore.patch": check_worst},
    "reproduce.py": {"loose_tolerance.patch": check_tolerance},
    "sweep.py": {"skew_only.patch": check_summary, "best_condition.patch": check_summary,
                 "least_margin.patch": check_pick, "closest_is_least.patch": check_selected},
}


@pytest.mark.parametrize("check, module", [(check_worst, bench), (check_tolerance, reproduce),
                                           (check_summary, sweep), (check_pick, sweep), (check_selected, sweep)],
                         ids=lambda c: getattr(c, "__name__", ""))
def test_study(check, module):
    check(module)


@pytest.mark.parametrize("source, patch", [(s, p) for s, patches in PLANTED.items() for p in sorted(patches)])
def test_a_planted_bug_is_caught(tmp_path, source, patch):
    need("patch")
    folder = tmp_path / "src" / "alduo" / "size"
    folder.mkdir(parents=True)
    for name in ("__init__.py", "bench.py", "edit.py", "reproduce.py", "sweep.py"):
        shutil.copy(ROOT / "src" / "alduo" / "size" / name, folder / name)
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    # The copy is loaded as a package of its own, so that its relative imports stay inside it
    package = f"size_{patch.split('.')[0]}"
    init = importlib.util.spec_from_file_location(package, folder / "__init__.py",
                                                  submodule_search_locations=[str(folder)])
    sys.modules[package] = importlib.util.module_from_spec(init)
    init.loader.exec_module(sys.modules[package])
    module = load(folder / source, f"{package}.{source[:-3]}")
    with pytest.raises((Exception, pytest.fail.Exception)):
        PLANTED[source][patch](module)


# REFUSALS
def test_parallel_runs_are_capped():
    for workers in (0, 4):
        with pytest.raises(bench.BenchError, match="parallel runs"):
            bench.simulate_all([], None, 0.9, "unused", workers)


def test_variant_needs_the_cell_ports(tmp_path, monkeypatch):
    # The case holds the cell as drawn before the redraw, so its circuit is built from the sizes of that time
    before = dict(search.sizing_table())
    before["cplxor2_dd"] = {"model": "pfet_01v8", "w": 0.42, "l": 0.15, "stage": {"wn": 0.65, "wp": 1.0}}
    monkeypatch.setattr(search, "sizing_table", lambda: before)
    netlist = tmp_path / "alduo__cplxor2_dd_1.spice"
    netlist.write_text(XOR.read_text())
    cell = bench.cell_of("alduo__cplxor2_dd_1", netlist)
    made = bench.variant(cell, "wide", "alduo__cplxor2_dd_1__wide", tmp_path / "out", restore=Size(0.84))
    assert made.netlist.read_text().splitlines()[2].startswith(".subckt alduo__cplxor2_dd_1__wide A A_N")
    netlist.write_text(XOR.read_text().replace("VPWR X X_N\n", "VPWR X X_N EXTRA\n", 1))
    with pytest.raises(bench.BenchError, match="ports"):
        bench.variant(cell, "wide", "alduo__cplxor2_dd_1__wide", tmp_path / "out", restore=Size(0.84))
    netlist.write_text(XOR.read_text().replace("w=0.42", "w=", 1))
    with pytest.raises(bench.BenchError):
        bench.variant(cell, "wide", "alduo__cplxor2_dd_1__wide", tmp_path / "out", restore=Size(0.84))
    with pytest.raises(bench.BenchError, match="no extracted netlist"):
        bench.cell_of("alduo__cplxor2_dd_1", tmp_path / "none.spice")
    with pytest.raises(bench.BenchError, match="no cell"):
        bench.cell_of("alduo__nokit_1", netlist)


def test_reproduction_fails_without_its_inputs(tmp_path, capsys):
    work = ["--work", str(tmp_path / "work")]
    assert reproduce.main(work + ["--extracted", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert reproduce.main(work + ["--cells", "alduo__buf_8"]) == 1
    assert "no figure to reproduce" in capsys.readouterr().err
    garbled = tmp_path / "limits.toml"
    garbled.write_text(LIMITS.read_text().replace("[[corner]]", "[[corner]", 1))
    assert reproduce.main(work + ["--limits", str(garbled)]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert reproduce.main(work + ["--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_sweep_fails_without_its_inputs(tmp_path, capsys):
    common = ["--work", str(tmp_path / "work"), "-o", str(tmp_path / "out")]
    assert sweep.main(common + ["--liberty", str(tmp_path / "none.lib")]) == 1
    assert "no Liberty" in capsys.readouterr().err
    assert sweep.main(common + ["--liberty", str(LIBERTY), "--extracted", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    broken = tmp_path / "sweep.json"
    broken.write_text('{"rows": [')
    assert sweep.main(common + ["--liberty", str(LIBERTY), "--extracted", str(ROOT / "build" / "extracted"),
                                "--from-json", str(broken)]) == 1
    assert not (tmp_path / "out" / "sweep.png").exists()


# THE REPRODUCTION ITSELF
@pytest.mark.parametrize("name", [
    pytest.param("alduo__cplxor2_dd_1", marks=pytest.mark.xfail(
        strict=True, reason="108.2 ps against 123 ps (-12%) on today's extraction and 98.2 ps on the one of "
                            "the time; doc/sizing-choices.md")),
    pytest.param("alduo__fa_dd_1", marks=pytest.mark.xfail(
        strict=True, reason="115.4 ps against 139 ps on the redrawn cell, which has the strong-p stage and two-finger "
                            "pull-ups that the editor resizes finger by finger, so the least size runs at 0.84 um in all")),
    pytest.param("alduo__fa_sd_1", marks=pytest.mark.xfail(
        strict=True, reason="253.9 ps against 132 ps on the redrawn cell, whose output stage, input inverters and "
                            "pass nfets differ from the least-size drawing that the figure was measured on")),
    ])
def test_reproduction(tmp_path, name):
    """Worst skew of the least pull-ups at ss within 10% of issue 11's figure (about 8 CPU s of ngspice a cell)."""
    need("ngspice")
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; run 'make lib' first")
    entry, params = search.corner_of(LIMITS, "ss")
    cell = bench.cell_of(name, netlist)
    least = bench.variant(cell, "least", f"{name}__least", tmp_path, restore=reproduce.LEAST)
    (found,), _ = bench.simulate([least], [reproduce.CONDITION], entry.corner, params["restore_level"],
                                 tmp_path / "run")
    skew = found.worst_skew()[0] * 1e12
    assert reproduce.within(skew, reproduce.TARGETS_PS[name]), f"{skew:.1f} ps against {reproduce.TARGETS_PS[name]} ps"
