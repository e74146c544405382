import argparse
import importlib.util
import io
import shutil
import subprocess
import tomllib

import pytest

from alduo import cli
from alduo.char import grid
from alduo.size import search
from alduo.spread import study
from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "size"
LIMITS = ROOT / "signoff" / "alduo.limits.toml"
LIBERTY_SS = ROOT / "lib" / "alduo_ss_n40C_1v60.lib"
EXTRACTED = ROOT / "build" / "extracted"


def outcome(module, bad, instances=50, by_pin=None, settle=None):
    return module.Outcome("key", instances, bad, [], by_pin or {}, settle or {}, 10.0, 0.5, len(bad), {})


def point(name="ss", temp=-40):
    return search.Point(study.Corner(name, name, 1.6, True), temp)


# CHECKS
# Each takes the module that it checks, so that the planted bugs below can be run through them too.
def check_steps(module):
    assert module.step_width(0.42, 0) == 0.42
    assert module.step_width(0.42, 1) == 0.525
    assert module.step_width(0.43, 3) == 0.745
    assert module.step_width(1.995, 1) == 2.1
    assert module.step_width(2.1, 0) == 2.1
    with pytest.raises(module.Refused, match="past the widest"):
        module.step_width(2.0, 1)                       # 2.105 um
    with pytest.raises(module.Refused):
        module.step_width(0.42, 17)                     # 2.205 um


def check_base(module):
    ascending = {0.5: False, 0.55: True, 0.6: True}
    descending = dict(reversed(list(ascending.items())))
    mixed = {0.6: True, 0.5: False, 0.55: True}
    for results in (ascending, descending, mixed):
        assert module.least_passing(results) == 0.55
    assert module.least_passing({0.42: False, 2.1: False}) is None
    with pytest.raises(module.SizeError, match="not monotonic"):
        module.least_passing({0.6: True, 0.5: True, 0.55: False})
    for results in ({0.5: False, 0.6: True, 2.1: False}, {2.1: False, 0.6: True, 0.5: False}):
        assert module.least_passing(results) == 0.6
    with pytest.raises(module.SizeError):
        module.least_passing({})

    for threshold in (0.42, 0.43, 0.77, 2.09, 2.1):
        found, tried = module.bisect(lambda w, t=threshold: w >= t - 1e-9)
        assert found == threshold
        assert len(tried) <= 10
    # Restore worsens again at the widest end: a scan finds the window
    for window in ((0.77, 1.5), (1.93, 2.05), (1.0, 1.05), (0.43, 0.52)):
        found, tried = module.bisect(lambda w, a=window[0], b=window[1]: a - 1e-9 <= w <= b + 1e-9)
        assert found == window[0]
    found, tried = module.bisect(lambda w: 1.03 <= w <= 1.08)
    assert found is None                                # narrower than the scan, and missed
    found, tried = module.bisect(lambda w: False)
    assert found is None and len(tried) == 18 and min(tried) == 0.42 and max(tried) == 2.1


def check_judgement(module):
    good = [outcome(module, [3]), outcome(module, [])]             # 99 of 100
    bad = [outcome(module, [3]), outcome(module, [7])]             # 98 of 100
    for order in (good, good[::-1]):
        assert module.passes(order) == (True, 99)
    for order in (bad, bad[::-1]):
        assert module.passes(order) == (False, 98)
    repeated = [outcome(module, [3, 3, 3]), outcome(module, [])]   # one instance with three misses
    assert module.passes(repeated) == (True, 99)
    with pytest.raises(module.SizeError, match="not 100"):
        module.passes([outcome(module, [])])
    with pytest.raises(module.SizeError, match="not 100"):
        module.passes([outcome(module, []), outcome(module, [], instances=49)])
    by_pin = [outcome(module, [1, 2], by_pin={"A": [1], "B": [2]}), outcome(module, [], by_pin={"A": [], "B": []})]
    assert module.passes(by_pin, lambda o: o.bad_by_pin["A"]) == (True, 99)
    assert module.passes(by_pin) == (False, 98)

    ss, tt = point("ss", -40), point("tt", 25)
    found = {ss: good, tt: bad}
    assert module.verdicts(found, [ss, tt]) == {ss: (True, 99), tt: (False, 98)}
    with pytest.raises(module.SizeError, match="no mismatch run at tt 25 C"):
        module.verdicts({ss: good}, [ss, tt])
    with pytest.raises(module.SizeError, match="no mismatch run"):
        module.verdicts({ss: good, tt: []}, [ss, tt])


def check_limits(module):
    results = {0.5: {"A": True, "B": True}, 0.75: {"A": True, "B": False}, 1.0: {"A": False, "B": True},
               1.5: {"A": False, "B": False}}
    for order in (results, dict(reversed(list(results.items())))):
        assert module.transition_limits(order, 0.5) == {"A": 0.75, "B": 0.5}
    assert module.transition_limits({0.3: {"A": True}, 0.4: {"A": True}, 0.5: {"A": False}}, 0.3) == {"A": 0.4}
    with pytest.raises(module.SizeError, match="misses at 0.5"):
        module.transition_limits({0.5: {"A": False}}, 0.5)
    with pytest.raises(module.SizeError, match="not judged"):
        module.transition_limits({0.75: {"A": True}}, 0.5)
    with pytest.raises(module.SizeError, match="differ"):
        module.transition_limits({0.5: {"A": True}, 0.75: {"B": True}}, 0.5)

    loads = {20.0: {"X": False, "X_N": True}, 15.0: {"X": True, "X_N": True}, 10.0: {"X": True, "X_N": True}}
    for order in (loads, dict(reversed(list(loads.items())))):
        assert module.load_limits(order) == {"X": 15.0, "X_N": 20.0}
    assert module.load_limits({20.0: {"X": False}, 5.0: {"X": False}}) == {"X": None}


CHECKS = (check_steps, check_base, check_judgement, check_limits)


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_search(check):
    check(search)


# PLANTED BUGS
PLANTED = {"past_the_bound.patch": check_steps, "first_passing.patch": check_base, "no_scan.patch": check_base,
           "missing_point.patch": check_judgement, "count_unchecked_search.patch": check_judgement,
           "above_a_miss.patch": check_limits, "lightest_load.patch": check_limits}


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_a_planted_bug_is_caught(tmp_path, patch):
    need("patch")
    folder = tmp_path / "src" / "alduo" / "size"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "src" / "alduo" / "size" / "search.py", folder / "search.py")
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    spec = importlib.util.spec_from_file_location(f"search_{patch.split('.')[0]}", folder / "search.py",
                                                  submodule_search_locations=None)
    module = importlib.util.module_from_spec(spec)
    module.__package__ = "alduo.size"           # its relative imports reach the installed package
    spec.loader.exec_module(module)
    with pytest.raises((Exception, pytest.fail.Exception)):
        PLANTED[patch](module)


# INPUTS
def test_corners_and_parameters(tmp_path):
    locked, others, params = search.points_of(LIMITS, "tt,ss")
    assert [(p.corner.name, p.corner.vdd, p.temp) for p in locked] == [("tt", 1.8, 25), ("ss", 1.6, -40)]
    assert others == [] and params["skew_bound_ps"] == 100
    locked, others, _ = search.points_of(LIMITS, "all")
    assert len(locked) + len(others) == 15
    assert {p.label for p in others} >= {"ff 100 C", "ss 25 C", "tt -40 C"}
    for which in ("tt", "tt,ss,nokit", ""):
        with pytest.raises(search.SizeError, match="neither"):
            search.points_of(LIMITS, which)
    text = LIMITS.read_text()
    start = text.index('[[corner]]\nname = "ss"')
    missing = tmp_path / "limits.toml"
    missing.write_text(text[:start] + text[text.index("# SPREAD"):])
    with pytest.raises(search.SizeError, match="no corner ss"):
        search.points_of(missing, "tt,ss")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("[[corner]]", "[[corner]", 1))
    with pytest.raises(search.SizeError):
        search.points_of(garbled, "tt,ss")
    unset = tmp_path / "unset.toml"
    unset.write_text(text.replace("restore_window_ns = 1, ", "", 1))
    with pytest.raises(search.SizeError, match="restore_window_ns"):
        search.points_of(unset, "tt,ss")


def test_lightest_dual_input(tmp_path):
    value, cell, pin = search.lightest_dual_input(LIBERTY_SS)
    assert value == pytest.approx(2.003, abs=1e-3) and pin.startswith("B")      # lib/ of the sized cells
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY_SS.read_text()[:5000])
    with pytest.raises(search.SizeError, match="cannot be parsed"):
        search.lightest_dual_input(garbled)
    with pytest.raises(search.SizeError, match="cannot be read"):
        search.lightest_dual_input(tmp_path / "none.lib")
    single = tmp_path / "single.lib"
    single.write_text(LIBERTY_SS.read_text().replace("pin (A_N)", "pin (AX)").replace("pin (B_N)", "pin (BX)")
                      .replace("pin (CI_N)", "pin (CIX)"))
    with pytest.raises(search.SizeError, match="no dual-rail input"):
        search.lightest_dual_input(single)


def test_design_choices():
    table = tomllib.loads((ROOT / "sizing" / "restore.toml").read_text())
    design = search.design_of(table, "fa_sd")
    assert (design.model, design.l, design.stage, design.inputs) == ("pfet_01v8", 0.15, (1.5, 2.1), (1.5, 2.1))
    assert search.design_of(table, "cplxor2_dd").inputs is None
    for change, match in (({"model": "nfet_01v8"}, "not a pfet"), ({"model": "nokit"}, "not a pfet"),
                          ({"stage": {"wn": 1.0}}, "stage"), ({"stage": {"wn": 1.0, "wp": -1}}, "stage.wp"),
                          ({"inputs": {"wn": "a", "wp": 1}}, "inputs.wn"), ({"l": 0}, "l is")):
        broken = dict(table, fa_sd=dict(table["fa_sd"], **change))
        with pytest.raises(search.SizeError, match=match):
            search.design_of(broken, "fa_sd")
    with pytest.raises(search.SizeError, match="no \\[nokit\\]"):
        search.design_of(table, "nokit")


def test_nominal_header():
    lines = study.header("title", study.Corner("ss", "ss", 1.6, True), -40, 1, {"skew_bound_ps": 100,
                         "restore_window_ns": 1, "restore_level": 0.9}, "cell.spice")
    nominal = search.nominal_lines(lines)
    assert nominal[1].endswith(" ss") and lines[1].endswith(" ss_mm")
    with pytest.raises(search.SizeError, match="mismatch section"):
        search.nominal_lines(nominal)
    with pytest.raises(search.SizeError):
        search.nominal_lines(lines + [lines[1]])


def test_table_round_trip():
    table = tomllib.loads((ROOT / "sizing" / "restore.toml").read_text())
    report = search.Report("alduo__cplxor2_dd_1", "cplxor2_dd", "tt and ss", base=0.42, base_transition=0.5,
                           chosen=0.945, transition=0.5, max_transition={"tt": {"A": 0.75, "A_N": 0.75}, "ss": {"A": 0.5, "A_N": 0.5}},
                           min_capacitance={"tt": 1.781, "ss": 1.742}, max_capacitance={"X": 20.0, "X_N": 15.0},
                           notes=["a note"])
    design = search.design_of(table, "cplxor2_dd")
    events = [search.decks.ListedEvent("A", "rise", {"B": 0})]
    table["cplxor2_dd"] = search.family_entry(report, design, events, "alduo size cplxor2_dd_1", "abc1234")
    text = search.table_text(table, search.TABLE_HEADER)
    assert text.startswith("# Restoring pfet sizes")
    read = tomllib.loads(text)
    entry = read["cplxor2_dd"]
    assert (entry["w"], entry["base_w"], entry["margin_w"]) == (0.945, 0.42, 0.525)
    assert entry["stage"] == {"wn": 0.65, "wp": 1.68} and entry["model"] == "pfet_01v8"
    assert entry["event"] == [{"pin": "A", "direction": "rise", "state": {"B": 0}}]
    assert read["fa_sd"] == table["fa_sd"]
    limits = grid.sizing_limits(read, "cplxor2_dd")
    assert limits["ss"]["max_transition_ns"] == {"A": 0.5, "A_N": 0.5}
    assert limits["tt"]["min_capacitance_ff"] == {"X": 1.781, "X_N": 1.781}
    # Each output takes the least of the outputs' measured max_capacitance, and the notes say so
    assert limits["ss"]["max_capacitance_ff"] == {"X": 15.0, "X_N": 15.0}
    assert any("X 20 fF, X_N 15 fF" in note for note in entry["notes"])


def test_input_inverters_must_match_the_table():
    netlist = EXTRACTED / "alduo__fa_sd_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no {netlist}; run 'make lib' first")
    _, circuit = search.decks.circuit_of("alduo__fa_sd_1")
    design = search.Design("fa_sd", "pfet_01v8", 0.15, (1.5, 2.1), (1.5, 2.1))
    search.check_inputs(netlist.read_text(), circuit, design)
    wider = search.Design("fa_sd", "pfet_01v8", 0.15, (1.5, 2.1), (1.5, 2.5))
    with pytest.raises(search.NetlistError, match="MPIA is 2.1 um wide, not the table's 2.5 um"):
        search.check_inputs(netlist.read_text(), circuit, wider)


# COMMAND
def test_command_refuses_bad_requests(tmp_path, capsys):
    work = ["--work", str(tmp_path)]
    for argv, match in ((["size", "nokit_1"], "no sizing study for nokit_1"),
                        (["size", "buf_8"], "no sizing study for buf_8"),
                        (["size", "cplxor2_dd_1", "--jobs", "7"], "1 to 6"),
                        (["size", "cplxor2_dd_1", "--jobs", "0"], "1 to 6"),
                        (["size", "cplxor2_dd_1", "--transition", "0.25"], "not one of"),
                        (["size", "cplxor2_dd_1", "--transition", "0.75"], "not one of"),
                        (["size", "cplxor2_dd_1", "--heavy", "12"], "not one of"),
                        (["size", "cplxor2_dd_1", "--ladder-top", "0.6"], "not one of"),
                        (["size", "cplxor2_dd_1", "--corners", "tt"], "neither"),
                        (["size", "cplxor2_dd_1", "--table", str(tmp_path / "none.toml")], "cannot be read"),
                        (["size", "cplxor2_dd_1", "--extracted", str(tmp_path)], "no extracted netlist"),
                        (["size", "cplxor2_dd_1", "--events", str(tmp_path)], "cannot be read")):
        assert cli.main(argv + work) == 1
        assert match in capsys.readouterr().err
    assert not (tmp_path / "cplxor2_dd_1.json").exists()


def test_a_garbled_run_fails(tmp_path, monkeypatch):
    """A deck that ngspice cannot read, and a deck without mismatch given as a mismatch sample, both fail."""
    need("ngspice")
    if not (EXTRACTED / "alduo__cplxor2_dd_1.spice").is_file():
        pytest.fail("no extracted netlists; run 'make lib' first")
    parser = argparse.ArgumentParser()
    search.add_arguments(parser)
    args = parser.parse_args(["cplxor2_dd_1", "--lib", str(ROOT / "lib"), "--work", str(tmp_path)])
    table = tomllib.loads((ROOT / "sizing" / "restore.toml").read_text())
    trial = search.Study("alduo__cplxor2_dd_1", search.design_of(table, "cplxor2_dd"), args, io.StringIO())
    runner = trial.runner
    monkeypatch.setattr(search, "INSTANCES", 2)

    # Two instances drawn from the kit's corner section do not spread, which post refuses
    mismatch = trial.trial(0.42, 0.5, trial.ss, seed=1)
    text = "\n".join(search.nominal_lines(runner.deck(mismatch).splitlines())) + "\n"
    with pytest.raises(search.SizeError, match="no mismatch was drawn"):
        search.execute(mismatch, text, "k1", tmp_path / "flat", runner.init, trial.params)
    assert not (tmp_path / "flat" / "record.json").exists()

    broken = runner.deck(mismatch).replace("\ntran ", "\ntran garbled ", 1)
    with pytest.raises(search.SizeError, match="ngspice failed"):
        search.execute(mismatch, broken, "k2", tmp_path / "broken", runner.init, trial.params)

    # A kept record of another deck is not reused
    (tmp_path / "old").mkdir()
    (tmp_path / "old" / "record.json").write_text('{"key": "other", "instances": 2')
    single = trial.trial(0.42, 0.5, trial.ss)
    found = search.execute(single, runner.deck(single), "k3", tmp_path / "old", runner.init, trial.params)
    assert not found.reused and found.instances == 1
    again = search.execute(single, runner.deck(single), "k3", tmp_path / "old", runner.init, trial.params)
    assert again.reused and again.skew_max_ps == found.skew_max_ps


def test_drawable_widths():
    # 1.165 um splits into no equal fingers on the 5 nm grid; 1.17 um does (two of 0.585 um)
    assert search.drawable(1.165) == 1.17
    assert search.drawable(1.17) == 1.17
    assert search.drawable(0.84) == 0.84
    with pytest.raises(search.SizeError):
        search.drawable(2.7, widest=2.6)


def test_drawable_widths_follow_the_family_fingers():
    # fa_sd splits pull-ups within 0.7 um: 1.685 um takes three fingers only from 1.695 um (0.565 um each),
    # where two fingers within 1.0 um (cplxor2_dd, fa_dd) take 1.69 um
    assert search.drawable(1.685, family="fa_sd") == 1.695
    assert search.drawable(1.685, family="fa_dd") == 1.69
    assert search.drawable(1.685) == 1.69
    assert search.drawable(1.74, family="fa_sd") == 1.74


def test_drawable_widths_keep_the_least_finger_count():
    # 1.88 um splits on the grid only into four fingers of 0.47 um; three fingers take it from 1.89 um
    assert search.drawable(1.88, family="fa_sd") == 1.89
    assert search.drawable(1.89, family="fa_sd") == 1.89
    assert search.drawable(1.4, family="fa_sd") == 1.4
    assert search.drawable(1.405, family="fa_sd") == 1.41
    assert search.drawable(1.0, family="fa_dd") == 1.0
    assert search.drawable(1.005, family="fa_dd") == 1.01
    assert search.drawable(0.3) == 0.42
    assert search.drawable(2.295, widest=2.3, family="fa_sd") == 2.3
    with pytest.raises(search.SizeError):
        search.drawable(2.305, widest=2.3, family="fa_sd")


def test_a_report_is_replayed(tmp_path):
    report = search.Report("alduo__cplxor2_dd_1", "cplxor2_dd", "tt and ss", base=0.42, chosen=1.47)
    data = {**search.asdict(report), "command": "alduo size cplxor2_dd_1", "commit": "abc", "failure": None}
    path = tmp_path / "cplxor2_dd_1.json"
    path.write_text(search.json.dumps(data))
    back = search.replayed(path)
    assert back.chosen == 1.47 and back.base == 0.42
    assert "abc" in back.notes[-1]
    for broken in ("{", '{"cell": 1}', search.json.dumps({**data, "failure": "no width passes"})):
        path.write_text(broken)
        with pytest.raises(search.SizeError):
            search.replayed(path)
    with pytest.raises(search.SizeError):
        search.replayed(tmp_path / "none.json")


def test_a_replayed_total_is_not_counted_twice():
    assert search.cpu_total({"margin": 300.0, "nominal": 20.0, "total": 320.0}) == 320.0
    assert search.cpu_total({"total": 320.0, "margin": 300.0, "nominal": 20.0}) == 320.0
    assert search.cpu_total({}) == 0


STALE_LIGHT = ("the table's min_capacitance ({}) was read from the Liberty of an earlier drawing, and the committed "
               "Liberty's lightest dual-rail input is fa_dd_1 B_N at 2.031 fF (tt) and 2.003 fF (ss); the family is "
               "written only by a study run, and none was made on the present drawing")


@pytest.mark.parametrize("family", [
    "cplxor2_dd",
    pytest.param("fa_dd", marks=pytest.mark.xfail(strict=True, reason=STALE_LIGHT.format("2.297 and 2.254 fF"))),
    "fa_sd"])
def test_min_capacitance_is_the_lightest_dual_rail_input(family):
    table = search.read_table(ROOT / "sizing" / "restore.toml")
    for corner, name in (("tt", "alduo_tt_025C_1v80.lib"), ("ss", "alduo_ss_n40C_1v60.lib")):
        lightest, _, _ = search.lightest_dual_input(ROOT / "lib" / name)
        given = table[family]["limits"][corner]["min_capacitance_ff"]
        assert given, f"{family} gives no min_capacitance at {corner}"
        for output, value in given.items():
            assert abs(value - lightest) < 5e-4, f"{family} {output} at {corner}: {value} fF against {lightest:.4g} fF"
