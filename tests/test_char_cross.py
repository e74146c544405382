import importlib.util
import shutil
import subprocess
import sys

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import ROOT, need

STUDY = ROOT / "studies" / "char_cross"
CASES = ROOT / "tests" / "cases" / "char_cross"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


cross = load(STUDY / "run.py", "char_cross_run")


def ramp(start, stop, low, high, step=1e-11, end=5e-9):
    time = np.arange(0, end + step / 2, step)
    return time, np.interp(time, [start, stop], [low, high])


# MEASUREMENT CHECKS
# Each takes the runner module, so that the planted runner bugs below can be run through them too.
def check_crossing(module):
    time, rising = ramp(1e-9, 2e-9, 0.0, 1.0)
    assert module.crossing(time, rising, 0.5, True, 0, 5e-9) == pytest.approx(1.5e-9, abs=1e-15)
    assert module.crossing(time, rising, 0.5, False, 0, 5e-9) is None
    assert module.crossing(time, rising, 0.5, True, 1.6e-9, 5e-9) is None
    time, falling = ramp(1e-9, 2e-9, 1.0, 0.0)
    assert module.crossing(time, falling, 0.2, False, 0, 5e-9) == pytest.approx(1.8e-9, abs=1e-15)


def check_edge(module):
    time, rising = ramp(2e-9, 3e-9, 0.0, 1.6)
    found = module.edge(time, rising, 1.6, 1e-9, 5e-9, 1.5e-9)
    assert found.sense == "rise"
    assert found.delay == pytest.approx(1e-9, abs=1e-15)
    assert found.slew == pytest.approx(0.6e-9, abs=1e-15)
    time, falling = ramp(2e-9, 4e-9, 1.6, 0.0)
    found = module.edge(time, falling, 1.6, 1e-9, 5e-9, 1.5e-9)
    assert found.sense == "fall"
    assert found.delay == pytest.approx(1.5e-9, abs=1e-15)
    assert found.slew == pytest.approx(1.2e-9, abs=1e-15)
    assert module.edge(time, np.zeros_like(time), 1.6, 1e-9, 5e-9, 1.5e-9) is None


def check_energy(module):
    vdd, leak, charge = 1.6, 1e-6, 50e-15
    time = np.arange(0, 10e-9 + 5e-13, 1e-12)
    pulse = np.interp(time, [3e-9, 3.5e-9, 4e-9], [0, 2 * charge / 1e-9, 0])
    current = -(leak + pulse)                       # ngspice counts a source's current into its positive terminal
    found = module.energy(time, [current / 2, current / 2], vdd, 2e-9, 9e-9)
    assert found * 1e15 == pytest.approx(vdd * charge * 1e15, rel=1e-6, abs=0)


def check_slowest(module):
    fast, slow, middle = (("fast", module.Edge("rise", 1.0e-9, 0)), ("slow", module.Edge("rise", 1.2e-9, 0)),
                          ("middle", module.Edge("rise", 1.1e-9, 0)))
    for order in ([fast, slow, middle], [slow, middle, fast], [middle, fast, slow]):
        worst, least, runner = module.slowest(order)
        assert (worst[0], least[0], runner[0]) == ("slow", "fast", "middle")


def check_search_plan(module):
    plan = type("P", (), {"far_load_ff": {"alduo__fa_dd_1": 20.0}, "max_transition_ns": 1.5})()
    small, large = module.Edge("rise", 1e-9, 0.30e-9), module.Edge("rise", 1e-9, 0.35e-9)
    for first, second in ((small, large), (large, small)):
        states = {"00": {"rise": {"S": first}, "fall": {}}, "11": {"rise": {"S": second}, "fall": {}}}
        state, ladder = module.search_plan(plan, states)
        assert state == ("11" if second is large else "00")
        assert ladder[0] == pytest.approx(0.8 * 20 * 1.5 / 0.35, abs=0.05)


def check_slew_load(module):
    loads = [10.0, 20.0, 30.0, 40.0]
    slews = [0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9]
    assert module.slew_load(loads, slews, 1.25e-9) == pytest.approx(25.0)
    assert module.slew_load(loads, slews, 1.5e-9) == pytest.approx(30.0)
    assert module.slew_load(loads, slews, 2.01e-9) is None


def check_sense(module):
    assert module.sense_of([("rise", "rise"), ("fall", "fall")], True) == "positive_unate"
    assert module.sense_of([("rise", "rise"), ("fall", "fall")], False) == "negative_unate"
    assert module.sense_of([("rise", "fall")], True) == "negative_unate"
    assert module.sense_of([("rise", "rise"), ("fall", "rise")], True) == "non_unate"


def check_table_point(module):
    lib = module.Liberty(CASES / "small.lib")
    assert lib.value("cell_x", "Y", "A", "cell_rise", 0.5, 0.002) == pytest.approx(0.22)
    assert lib.value("cell_x", "Y", "A", "cell_rise", 0.1, 0.02) == pytest.approx(0.13)
    assert lib.value("cell_x", "Y", "A", "rise_power", 0.5, 0.001) == pytest.approx(2.1)
    assert lib.sense("cell_x", "Y", "A") == "positive_unate"
    assert lib.sense("cell_x", "Y", "B") == "non_unate"
    assert lib.number("cell_x", "Y", "max_capacitance") == pytest.approx(0.02)


def check_rows(module):
    assert module.agree("x", 100.0, 109.9, "fJ", 0.1).passed
    assert not module.agree("x", 100.0, 110.1, "fJ", 0.1).passed
    assert module.agree("x", 100.0, 90.1, "fJ", 0.1).passed
    assert not module.agree("x", 100.0, 89.9, "fJ", 0.1).passed
    assert module.apart("x", 100.0, 110.1, "fJ", 0.1).passed
    assert not module.apart("x", 100.0, 109.9, "fJ", 0.1).passed
    assert module.apart("x", 100.0, 89.9, "fJ", 0.1).passed
    assert module.within("x", 1000.0, 1001.9, "ps", 2.0, "2 ps").passed
    assert not module.within("x", 1000.0, 997.9, "ps", 2.0, "2 ps").passed
    assert module.apart_by("x", 1000.0, 997.9, "ps", 2.0, "2 ps").passed
    assert not module.apart_by("x", 1000.0, 1001.9, "ps", 2.0, "2 ps").passed
    assert module.below("x", 1.49, 1.5, "ns").passed
    assert not module.below("x", 1.51, 1.5, "ns").passed
    assert module.same("x", "non_unate", "non_unate").passed
    assert not module.same("x", "non_unate", "positive_unate").passed


CHECKS = [check_crossing, check_edge, check_energy, check_slowest, check_search_plan, check_slew_load,
          check_sense, check_table_point, check_rows]


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_measurement(check):
    check(cross)


# REFUSALS
def test_an_output_left_between_the_rails_is_refused():
    time, rising = ramp(2e-9, 3e-9, 0.0, 1.6)
    with pytest.raises(cross.StudyError, match="away from both rails"):
        cross.edge(time, rising * 0.5, 1.6, 1e-9, 5e-9, 1.5e-9)


@pytest.mark.parametrize("scale, refused", [(0.99, False), (1.01, True)])
def test_a_supply_still_moving_at_the_end_of_a_window_is_refused(scale, refused):
    vdd, charge, start, stop, onset = 1.6, 50e-15, 2e-9, 9e-9, 4e-9
    time = np.arange(0, 10e-9 + 5e-13, 1e-12)
    pulse = np.interp(time, [3e-9, 3.5e-9, onset], [0, 2 * charge / 1e-9, 0])
    share = 0.01
    # Tail current whose excess over the window is exactly the allowed share of the event, scaled
    tail = scale * share * charge / ((stop - start) - share * (stop - onset))
    current = -(pulse + np.where(time > onset, tail, 0.0))
    if refused:
        with pytest.raises(cross.StudyError, match="window is too short"):
            cross.energy(time, [current], vdd, start, stop)
    else:
        cross.energy(time, [current], vdd, start, stop)


def test_a_ladder_already_past_the_limit_or_out_of_order_is_refused():
    with pytest.raises(cross.StudyError, match="already past"):
        cross.slew_load([10.0, 20.0], [1.6e-9, 2e-9], 1.5e-9)
    with pytest.raises(cross.StudyError, match="out of order"):
        cross.slew_load([20.0, 10.0], [1e-9, 2e-9], 1.5e-9)


def test_no_candidates_is_refused():
    with pytest.raises(cross.StudyError):
        cross.slowest([])
    with pytest.raises(cross.StudyError):
        cross.sense_of([], True)


def test_raw_file_is_read():
    vectors = cross.read_raw(CASES / "tiny.raw")
    assert sorted(vectors) == ["i(vpwr)", "time", "v(a)"]
    assert list(vectors["v(a)"]) == [0.0, 0.8, 1.6]


@pytest.mark.parametrize("damage, message", [
    ("No. Variables: 3|No. Variables: 4", "garbled header"),
    ("\t1.600000000000000e+00\n|", "holds 11 numbers"),
    ("8.000000000000000e-01|8.0e-01x", "not a number"),
    ("Flags: real|Flags: complex", "real data"),
    ("Values:|Numbers:", "no Values"),
    (" 2\t2.0| 7\t2.0", "out of order"),
])
def test_garbled_raw_file_is_refused(tmp_path, damage, message):
    old, new = damage.split("|")
    text = (CASES / "tiny.raw").read_text()
    assert old in text
    (tmp_path / "out.raw").write_text(text.replace(old, new, 1))
    with pytest.raises(cross.StudyError, match=message):
        cross.read_raw(tmp_path / "out.raw")


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(cross.StudyError, match="no raw file"):
        cross.read_raw(tmp_path / "out.raw")


def test_liberty_refusals(tmp_path):
    lib = cross.Liberty(CASES / "small.lib")
    with pytest.raises(cross.StudyError, match="not an index point"):
        lib.value("cell_x", "Y", "A", "cell_rise", 0.25, 0.002)
    with pytest.raises(cross.StudyError, match="values"):
        lib.value("cell_x", "Y", "A", "cell_fall", 0.1, 0.001)
    with pytest.raises(cross.StudyError, match="0 pin groups"):
        lib.value("cell_x", "Z", "A", "cell_rise", 0.1, 0.001)
    with pytest.raises(cross.StudyError, match="0 internal_power"):
        lib.value("cell_x", "Y", "B", "rise_power", 0.1, 0.001)
    with pytest.raises(cross.StudyError, match="no Liberty"):
        cross.Liberty(tmp_path / "none.lib")
    other_unit = tmp_path / "other_unit.lib"
    other_unit.write_text((CASES / "small.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(cross.StudyError, match="units"):
        cross.Liberty(other_unit)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "small.lib").read_text().replace("cell (cell_x) {", "cell (cell_x) {{", 1))
    with pytest.raises(cross.StudyError, match="cannot be parsed"):
        cross.Liberty(garbled)


def test_reference_state(tmp_path):
    events = CASES / "small.events.json"
    assert cross.reference_state(events, "cell_x", "A", 0.5, 20.0) == {"B": 0, "CI": 1}
    with pytest.raises(cross.StudyError, match="no pair"):
        cross.reference_state(events, "cell_x", "A", 0.1, 20.0)       # the two events differ in state
    with pytest.raises(cross.StudyError, match="no pair"):
        cross.reference_state(events, "cell_x", "A", 0.5, 10.0)
    with pytest.raises(cross.StudyError, match="cannot be read"):
        cross.reference_state(events, "cell_y", "A", 0.5, 20.0)
    with pytest.raises(cross.StudyError, match="no event file"):
        cross.reference_state(tmp_path / "none.json", "cell_x", "A", 0.5, 20.0)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(events.read_text()[:-20])
    with pytest.raises(cross.StudyError, match="cannot be read"):
        cross.reference_state(garbled, "cell_x", "A", 0.5, 20.0)


def test_netlist_pins_must_match_the_benches(tmp_path):
    cell = "alduo__buf_8"
    (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {cross.PORTS[cell]}\n.ends\n")
    assert cross.netlist(tmp_path, cell) == (tmp_path / f"{cell}.spice").resolve()
    (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} VGND A VNB VPB VPWR X\n.ends\n")
    with pytest.raises(cross.StudyError, match="wired for"):
        cross.netlist(tmp_path, cell)
    with pytest.raises(cross.StudyError, match="no extracted netlist"):
        cross.netlist(tmp_path, "alduo__fa_dd_1")


def test_corners_come_from_the_limits_file(tmp_path):
    found = cross.corners(ROOT / "signoff" / "alduo.limits.toml", tmp_path, ["tt", "ss"])
    assert (found["ss"].process, found["ss"].vdd, found["ss"].temp) == ("ss", 1.6, -40.0)
    assert found["tt"].lib == tmp_path / "alduo_tt_025C_1v80.lib"
    with pytest.raises(cross.StudyError, match="no corner nocorner"):
        cross.corners(ROOT / "signoff" / "alduo.limits.toml", tmp_path, ["nocorner"])
    with pytest.raises(cross.StudyError, match="no limits file"):
        cross.corners(tmp_path / "none.toml", tmp_path, ["tt"])


def test_a_failing_deck_is_refused(tmp_path):
    need("ngspice")
    with pytest.raises(cross.StudyError, match="failed"):
        cross.simulate(tmp_path, "none.sp", "* nothing\n")


def test_runner_cannot_run_without_a_liberty(tmp_path, capsys):
    code = cross.main(["--lib", str(tmp_path), "--work", str(tmp_path / "work")])
    assert code == 2
    assert "cannot run" in capsys.readouterr().err


# THE STUDY
# Rows that miss on the current build, each with its reason. A row listed here that starts to pass
# fails test_listed_misses, so the list must then be shortened.
MISSES = {}      # rows that miss and are listed here with their cause; none since the PWL times keep 12 digits


def listed(row):
    return next((key for key in MISSES if row.name.startswith(key)), None)


@pytest.fixture(scope="session")
def study(tmp_path_factory):
    """The decks, run once: their vectors, the Liberty paths and files, and the runner's analysis."""
    need("ngspice")
    work = tmp_path_factory.mktemp("char_cross")
    listed_corners = cross.corners(ROOT / "signoff" / "alduo.limits.toml", ROOT / "build" / "lib", ["tt", "ss"])
    try:
        runs = cross.simulate_all(list(listed_corners.values()), "ss", ROOT / "build" / "extracted", work)
    except cross.StudyError as error:
        pytest.fail(f"the study cannot run (it needs build/lib and build/extracted): {error}")
    paths = {name: corner.lib for name, corner in listed_corners.items()}
    return {"runs": runs, "paths": paths, "libs": {name: cross.Liberty(path) for name, path in paths.items()},
            "measured": cross.analyse_all(runs)}


def rows_of(module, study, changed=None):
    """Rows of a runner module on the session's decks; changed gives Liberty copies by corner."""
    if module is cross:
        libs = dict(study["libs"], **{name: cross.Liberty(path) for name, path in (changed or {}).items()})
        return cross.compare(study["measured"], libs)[0]
    return module.compare(module.analyse_all(study["runs"]), dict(study["paths"], **(changed or {})))[0]


def test_every_cross_check_passes(study):
    rows = rows_of(cross, study)
    assert len(rows) >= 40
    assert {listed(row) for row in rows} >= set(MISSES), "a listed miss no longer names a row"
    failed = [row.cells() for row in rows if not row.passed and listed(row) is None]
    assert not failed


# LIMITS OF THE REAL ROWS
# The Liberty's value at the compared point is moved to just inside and just past each row's limit,
# so that the rows are seen to apply their limits in the units they print.
def _set_point(lib, cell, pin, group_kind, related, kind, transition_ns, load_pf, value):
    for group in lib.get_group("cell", cell).get_group("pin", pin).get_groups(group_kind):
        if str(group["related_pin"]).strip('"') != related:
            continue
        table = group.get_groups(kind)[0]
        row = cross._index_of(np.ravel(table.get_array("index_1")), transition_ns, "transition")
        column = cross._index_of(np.ravel(table.get_array("index_2")), load_pf, "load")
        values = np.atleast_2d(table.get_array("values"))
        values[row, column] = value
        table.set_array("values", values)
        return
    raise AssertionError(f"no {group_kind} of {cell} {pin} related to {related}")


def _with(study, tmp_path, corner, change):
    path = study["paths"][corner]
    lib = parse_liberty(path.read_text())
    change(lib)
    copy = tmp_path / path.name
    copy.write_text(str(lib) + "\n")
    return rows_of(cross, study, {corner: copy})


@pytest.mark.parametrize("scale, passes", [(1.098, True), (1.102, False), (0.902, True), (0.898, False)])
def test_energy_row_limit(study, tmp_path, scale, passes):
    found = study["measured"].energy["ss"]["alduo__fa_dd_1"]["rise"]
    target = found["internal"] * scale / len(found["outputs"])       # the same share on every output

    def change(lib):
        for output, sense in found["outputs"].items():
            _set_point(lib, "alduo__fa_dd_1", output, "internal_power", "A", f"{sense}_power", 0.5, _far_pf(study, "ss"),
                       target * 1e12)

    rows = [row for row in _with(study, tmp_path, "ss", change) if row.name.startswith("ss fa_dd_1 A rise B=")]
    assert len(rows) == 1 and rows[0].passed is passes


def _far_pf(study, corner):
    """fa_dd_1's max_capacitance in the study's plan, in pF, the load at which the rows read the tables."""
    return study["runs"].plans[corner].far_load_ff["alduo__fa_dd_1"] / 1000


def _far_point(study):
    plan = study["runs"].plans["ss"]
    return plan.max_transition_ns, plan.far_load_ff["alduo__fa_dd_1"] / 1000


def _slowest_s_rise(study):
    states = study["measured"].states["ss"]
    return max((e["S"] for found in states.values() for e in found.values() if e.get("S") and e["S"].sense == "rise"),
               key=lambda e: e.delay)


@pytest.mark.parametrize("shift_ps, passes", [(1.9, True), (2.1, False), (-1.9, True), (-2.1, False)])
def test_delay_row_limit(study, tmp_path, shift_ps, passes):
    worst = _slowest_s_rise(study)

    def change(lib):
        value = worst.delay * 1e9 + shift_ps * 1e-3
        _set_point(lib, "alduo__fa_dd_1", "S", "timing", "A", "cell_rise", *_far_point(study), value)

    rows = [row for row in _with(study, tmp_path, "ss", change) if row.name.startswith("ss fa_dd_1 A to S cell_rise")]
    assert len(rows) == 1 and rows[0].passed is passes


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_slew_row_limit(study, tmp_path, scale, passes):
    worst = _slowest_s_rise(study)

    def change(lib):
        _set_point(lib, "alduo__fa_dd_1", "S", "timing", "A", "rise_transition", *_far_point(study),
                   worst.slew * 1e9 * scale)

    rows = [row for row in _with(study, tmp_path, "ss", change)
            if row.name.startswith("ss fa_dd_1 A to S rise_transition")]
    assert len(rows) == 1 and rows[0].passed is passes


# PLANTED LIBERTY FAULTS
def _power_tables(lib, cell, related):
    for pin in lib.get_group("cell", cell).get_groups("pin"):
        for power in pin.get_groups("internal_power"):
            if str(power["related_pin"]).strip('"') == related:
                yield power


def double_fa_dd_energy(lib):
    """Deliberate test bug: every internal_power table of fa_dd_1 related to A is doubled."""
    for power in _power_tables(lib, "alduo__fa_dd_1", "A"):
        for table in power.groups:
            table.set_array("values", 2 * table.get_array("values"))


def swap_power_tables(cell):
    def fault(lib):
        """Deliberate test bug: the rise_power and fall_power tables related to A are exchanged."""
        for power in _power_tables(lib, cell, "A"):
            for table in power.groups:
                table.group_name = {"rise_power": "fall_power", "fall_power": "rise_power"}[table.group_name]
    return fault


def _timing(lib, pin, related):
    for timing in lib.get_group("cell", "alduo__fa_dd_1").get_group("pin", pin).get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related:
            return timing


def double_rise_slew(lib):
    """Deliberate test bug: the rise_transition table of A to S of fa_dd_1 is doubled."""
    table = _timing(lib, "S", "A").get_groups("rise_transition")[0]
    table.set_array("values", 2 * table.get_array("values"))


def swap_slew_tables(lib):
    """Deliberate test bug: rise_transition and fall_transition of A_N to S of fa_dd_1 are exchanged."""
    for table in _timing(lib, "S", "A_N").groups:
        table.group_name = {"rise_transition": "fall_transition", "fall_transition": "rise_transition"}.get(
            table.group_name, table.group_name)


def wrong_sense(lib):
    """Deliberate test bug: A to CO of fa_dd_1 is labelled negative_unate."""
    _timing(lib, "CO", "A")["timing_sense"] = "negative_unate"


LIBERTY_FAULTS = [
    (double_fa_dd_energy, ["fa_dd_1 A rise B=", "fa_dd_1 A fall B="]),
    (swap_power_tables("alduo__fa_sd_1"), ["fa_sd_1 A rise B=", "fa_sd_1 A fall B="]),
    (swap_power_tables("alduo__buf_8"), ["buf_8 A rise: event energy", "buf_8 A fall: event energy"]),
    (double_rise_slew, ["fa_dd_1 A to S rise_transition"]),
    (swap_slew_tables, ["fa_dd_1 A_N to S rise_transition", "fa_dd_1 A_N to S fall_transition"]),
    (wrong_sense, ["fa_dd_1 A to CO: timing_sense"]),
]


@pytest.mark.parametrize("fault, names", LIBERTY_FAULTS, ids=lambda f: getattr(f, "__name__", None))
def test_a_planted_liberty_fault_is_caught(study, tmp_path, fault, names):
    copies = {}
    for corner, path in study["paths"].items():
        lib = parse_liberty(path.read_text())
        fault(lib)
        copies[corner] = tmp_path / path.name
        copies[corner].write_text(str(lib) + "\n")
    rows = rows_of(cross, study, copies)
    for name in names:
        hit = [row for row in rows if name in row.name]
        assert hit and not any(row.passed for row in hit), name


# PLANTED RUNNER BUGS
# Each patch is applied to a copy of the study; the copy re-analyses the decks that the session ran.
RUNNER_FAULTS = {
    "no_cv2.patch": ["fa_dd_1 A rise B=", "fa_sd_1 A fall B=", "buf_8 A rise: event energy"],
    "power_edge_swapped.patch": ["fa_sd_1 A rise B=", "buf_8 A fall: event energy"],
    "sense_inverted.patch": ["fa_dd_1 A to CO: timing_sense", "fa_dd_1 A_N to CO: timing_sense"],
    "slew_10_90.patch": ["fa_dd_1 A to S rise_transition", "fa_dd_1 A to S fall_transition"],
    "slowest_is_fastest.patch": [check_slowest],
    "table_transposed.patch": [check_table_point],
    "crossing_either_sense.patch": [check_crossing],
}


@pytest.mark.parametrize("patch", sorted(RUNNER_FAULTS))
def test_a_planted_runner_bug_is_caught(request, tmp_path, patch):
    need("patch")
    copy = tmp_path / "studies" / "char_cross"
    shutil.copytree(STUDY, copy, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    module = load(copy / "run.py", f"char_cross_{patch.split('.')[0]}")
    for expected in RUNNER_FAULTS[patch]:
        if callable(expected):
            with pytest.raises(Exception):
                expected(module)
            continue
        # A copy that cannot finish its analysis fails the study as surely as a missed row does
        try:
            rows = rows_of(module, request.getfixturevalue("study"))
        except module.StudyError:
            continue
        hit = [row for row in rows if expected in row.name]
        assert hit and not any(row.passed for row in hit), expected
