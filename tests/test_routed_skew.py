import math
import stat
from pathlib import Path

import pytest

from alduo.block import skew
from conftest import need

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "routed"
LIMITS = CASES / "limits.toml"


@pytest.fixture(autouse=True, scope="module")
def sta():
    need("sta")


def run(routed="routed.v", spef="balanced.spef", transition_ps=100, limits=LIMITS, netlist="input.v", **extra):
    return skew.check(CASES / netlist, CASES / routed, CASES / spef, transition_ps, limits, ROOT, **extra)


def edited(tmp_path, name, *changes):
    text = (CASES / name).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def figure(report, place, corner):
    found = [f for f in report.figures if f.place == place and f.corner == corner]
    assert len(found) == 1, report.figures
    return found[0]


def has(failures, *words):
    return any(all(word in failure for word in words) for failure in failures)


# CLEAN BLOCK
def test_clean_block_passes_at_both_corners():
    report = run()
    assert report.failures == []
    assert report.misses == []
    assert sorted((f.place, f.corner) for f in report.figures) == sorted(
        (place, corner) for place in ("u1 A/A_N", "u2 A/A_N", "ports y/y_n") for corner in ("tt", "ss"))
    assert all(f.skew_ps < 0.01 and f.bound_ps == 100 for f in report.figures)


def test_taps_and_fillers_are_ignored():
    source = skew.read_verilog(CASES / "input.v")
    routed = skew.read_verilog(CASES / "routed.v")
    cells = skew.read_cells(CASES / "routed_tt.lib")
    assert skew.physical_only(source, routed, cells) == {"tap_0", "tap_1", "fill_0"}
    assert skew.compare(source, routed, cells) == []


# SKEW BOUND
def test_pair_just_under_the_bound_passes():
    report = run(spef="under.spef")
    assert report.failures == [] and report.misses == []
    for corner in ("tt", "ss"):
        assert 99 < figure(report, "u2 A/A_N", corner).skew_ps < 100


def test_pair_just_over_the_bound_fails():
    report = run(spef="over.spef")
    assert report.failures == []
    assert sorted((f.pair, f.place, f.corner) for f in report.misses) == [
        ("x/x_n", "u2 A/A_N", "ss"), ("x/x_n", "u2 A/A_N", "tt")]
    assert all(100 < f.skew_ps < 102 for f in report.misses)


def test_either_rail_late_gives_the_same_skew():
    late_complement, late_true = run(spef="over.spef"), run(spef="over_true.spef")
    for corner in ("tt", "ss"):
        one, other = figure(late_complement, "u2 A/A_N", corner), figure(late_true, "u2 A/A_N", corner)
        assert one.skew_ps > 100
        assert math.isclose(one.skew_ps, other.skew_ps, abs_tol=1e-3)


def test_skew_takes_the_largest_gap_in_either_order():
    early, late = skew.Arrival(10, 10, 10, 10), skew.Arrival(40, 25, 10, 10)
    assert skew.skew(early, late) == (30, "latest, true rail falling")
    assert skew.skew(late, early) == (30, "latest, true rail rising")
    assert skew.skew(skew.Arrival(0, 0, 0, 7), skew.Arrival(0, 0, 0, 0)) == (7, "earliest, true rail falling")
    assert skew.skew(skew.Arrival(0, 0, 0, 0), skew.Arrival(0, 0, 7, 0)) == (7, "earliest, true rail falling")
    assert skew.skew(skew.Arrival(9, 0, 0, 0), skew.Arrival(0, 0, 0, 7)) == (9, "latest, true rail rising")
    assert skew.skew(skew.Arrival(0, 0, 0, 0), skew.Arrival(0, 9, 0, 7)) == (9, "latest, true rail rising")


def test_worst_figure_in_either_order():
    small = skew.Figure("x/x_n", "u2 A/A_N", "tt", 101, 100, "")
    large = skew.Figure("a/a_n", "u1 A/A_N", "ss", 130, 100, "")
    assert skew.Report([small, large]).worst is large
    assert skew.Report([large, small]).worst is large


# PAIRS AND NETLIST
def test_missing_complement_net_fails():
    report = run(routed="routed_missing.v", spef="missing.spef")
    assert has(report.failures, "u2 A/A_N", "A_N not connected")
    assert has(report.failures, "u1/Y_N is on net x_n in the input netlist and open in the routed one")
    assert all(f.place != "u2 A/A_N" for f in report.figures)


def test_added_buffer_fails():
    report = run(routed="routed_buffer.v", spef="buffer.spef")
    assert has(report.failures, "adds instance rebuffer_1 (rc_buf)")
    assert has(report.failures, "u2 A/A_N", "u1/Y and rebuffer_1/Y", "not from the two rails of one output pair")


def test_resized_cell_fails():
    report = run(routed="routed_resized.v")
    assert report.failures == ["instance u2 is rc_dbuf in the input netlist and rc_dbuf_2 in the routed one"]


def test_changed_connection_fails():
    report = run(routed="routed_swapped.v", spef="swapped.spef")
    assert has(report.failures, "u2/A:", "net x_n reaches {u1/Y_N, u2/A} in the routed one")
    assert not has(report.failures, "not from the two rails")    # crossed rails are still one pair


def test_unread_verilog_fails():
    report = run(routed="garbled.v")
    assert report.failures == [f"{CASES / 'garbled.v'} line 11: ';' expected, 'rc_tap' found"]
    assert report.figures == []


def test_assign_is_not_read(tmp_path):
    path = edited(tmp_path, "routed.v", ("endmodule", "  assign y = x;\nendmodule"))
    with pytest.raises(skew.Garbled, match="assign"):
        skew.read_verilog(path)


# PIN LIMITS
def test_load_just_under_min_capacitance_fails():
    report = run(spef="light.spef")
    assert report.failures == ["tt: min capacitance at u1/Y_N: 7.9 fF against 8 fF",
                               "ss: min capacitance at u1/Y_N: 7.9 fF against 8 fF"]


def test_load_at_min_capacitance_passes(tmp_path):
    spef = edited(tmp_path, "light.spef", ("1 u1:Y_N 1.45", "1 u1:Y_N 1.55"), ("2 u2:A_N 1.45", "2 u2:A_N 1.55"))
    assert run(spef=spef).failures == []


def test_load_just_over_max_capacitance_fails_at_ss_alone():
    report = run(spef="heavy.spef")
    assert report.failures == ["ss: max capacitance at u1/Y: 30.1 fF against 30 fF",
                               "ss: max capacitance at u1/Y_N: 30.1 fF against 30 fF"]


def test_load_under_max_capacitance_passes(tmp_path):
    spef = edited(tmp_path, "heavy.spef", ("1 u1:Y 12.55", "1 u1:Y 12.45"), ("1 u1:Y_N 12.55", "1 u1:Y_N 12.45"))
    report = run(spef=spef)
    assert report.failures == []


@pytest.mark.parametrize("transition_ps, fails", [(499, False), (500, True)])
def test_input_transition_against_max_transition(transition_ps, fails):
    report = run(transition_ps=transition_ps)
    expected = [f"{corner}: max slew at u1/{pin}: 500.832 ps against 500 ps"
                for corner in ("tt", "ss") for pin in ("A", "A_N")]
    assert report.failures == (expected if fails else [])


# INPUTS THAT CANNOT BE READ
def test_garbled_parasitics_fail():
    report = run(spef="garbled.spef")
    assert report.figures == []
    for corner in ("tt", "ss"):
        assert has(report.failures, f"{corner}: sta step spef failed", "syntax error")


def test_parasitics_without_a_net_fail():
    report = run(spef="missing.spef")
    assert has(report.failures, "tt: 1 unannotated drivers in the parasitics: u1/Y_N")


@pytest.mark.parametrize("which", ["netlist", "routed", "spef"])
def test_missing_file_fails(which):
    names = {"netlist": "input.v", "routed": "routed.v", "spef": "balanced.spef", which: "absent"}
    report = run(names["routed"], names["spef"], netlist=names["netlist"])
    assert report.figures == []
    assert len(report.failures) == 1 and str(CASES / "absent") in report.failures[0]


def test_missing_liberty_fails(tmp_path):
    limits = edited(tmp_path, "limits.toml", ("routed_ss.lib", "absent.lib"))
    report = run(limits=limits)
    assert report.figures == []
    assert report.failures == [f"ss: no Liberty at {ROOT / 'tests/cases/routed/absent.lib'}"]


def test_missing_limits_file_fails():
    report = run(limits=CASES / "absent.toml")
    assert report.figures == [] and report.failures == [f"limits: no limits file at {CASES / 'absent.toml'}"]


def test_missing_skew_bound_fails():
    report = run(limits=CASES / "limits_no_bound.toml")
    assert report.figures == []
    assert report.failures == [f"limits: {CASES / 'limits_no_bound.toml'}: corner ss has no skew_bound_ps"]


def test_locked_limits_file_gives_both_corners():
    corners = skew.read_corners(ROOT / "signoff" / "alduo.limits.toml", ROOT)
    assert [(c.name, c.bound_ps) for c in corners] == [("tt", 100), ("ss", 100)]
    assert [c.lib.name for c in corners] == ["alduo_tt_025C_1v80.lib", "alduo_ss_n40C_1v60.lib"]


# STA OUTPUT
PINS = [("u2/A", False)]
GOOD = """BEGIN annotation
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
END annotation
BEGIN limits
max slew
Pin Limit Slew Slack
u2/A 500.000000 54.819233 445.180756 (MET)
max capacitance
u1/Y 50.000000 8.999999 41.000000 (MET)
min capacitance
u1/Y 8.000000 8.999999 0.999999 (MET)
END limits
ARRIVAL u2/A 59.5 59.5 59.5 59.5
DONE
"""


def test_sta_output_is_read():
    arrivals, problems = skew.parse_sta(GOOD, PINS, set())
    assert problems == [] and arrivals["u2/A"] == skew.Arrival(59.5, 59.5, 59.5, 59.5)


@pytest.mark.parametrize("old, new, problem", [
    ("DONE\n", "", "sta stopped before the end of its script"),
    ("ARRIVAL u2/A 59.5 59.5 59.5 59.5", "ARRIVAL u2/A 59.5 INF 59.5 59.5", "no arrival at u2/A"),
    ("ARRIVAL u2/A 59.5 59.5 59.5 59.5\n", "", "sta gave no arrival for u2/A"),
    ("Pin Limit Slew Slack", "Pin Limit Slew Slack\nu2/A 500 54.8 (MET)", "sta limit report line not read"),
    ("END limits", "Warning 1651: x.spef line 51, u2 not connected to net x.\nEND limits",
     "sta limit report line not read"),
    ("DONE", "Warning 1651: x.spef line 51, u2 not connected to net x.\nDONE", "sta: Warning 1651"),
    ("Found 0 unannotated", "Found 2 unannotated", "2 unannotated drivers"),
    ("u1/Y 8.000000 8.999999", "u1/Y 8.000000 7.999900", "min capacitance at u1/Y: 7.9999 fF against 8 fF"),
    ("u1/Y 50.000000 8.999999", "u1/Y 50.000000 50.001000", "max capacitance at u1/Y: 50.001 fF against 50 fF"),
    ("min capacitance\nu1/Y 8.000000 8.999999 0.999999 (MET)\n", "", "min capacitance report lists 0 pins"),
    ("DONE", "Warning 198: r.v line 11, module rc_buf not found. Creating black box for u2.\nDONE",
     "Creating black box for u2"),
])
def test_unexpected_sta_output_fails(old, new, problem):
    assert old in GOOD
    _, problems = skew.parse_sta(GOOD.replace(old, new), PINS, set())
    assert any(problem in line for line in problems), problems


def test_black_box_of_a_filler_is_accepted():
    output = GOOD.replace("DONE", "Warning 198: r.v line 11, module rc_fill not found. Creating black box for fill_0.\nDONE")
    assert skew.parse_sta(output, PINS, {"fill_0"})[1] == []


def test_sta_exit_status_fails(tmp_path):
    fake = tmp_path / "sta"
    fake.write_text("#!/bin/sh\ncat <<'EOF'\n" + GOOD + "EOF\nexit 139\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    arrivals, problems = skew.run_sta(str(fake), "", PINS, set())
    assert problems == ["sta exited with 139"]


def test_missing_sta_fails(tmp_path):
    report = run(sta=str(tmp_path / "sta"))
    assert report.figures == [] and has(report.failures, "is not on the PATH")


# EXIT CODES AND THE PENDING ROW
def cli(tmp_path, spef, pending=None):
    argv = ["--netlist", str(CASES / "input.v"), "--routed", str(CASES / "routed.v"), "--spef", str(CASES / spef),
            "--limits", str(LIMITS), "--root", str(ROOT), "--input-transition-ps", "100"]
    if pending is not None:
        path = tmp_path / "pending"
        path.write_text(pending)
        argv += ["--pending", str(path)]
    out = tmp_path / "out.txt"
    with open(out, "w") as handle:
        code = skew.main(argv, handle)
    return code, out.read_text()


ROW = f"# SIGNOFF ITEMS NOT YET MET\n{skew.PENDING_ROW}    worst x/x_n at u2 A/A_N, 101 ps\n"


@pytest.mark.parametrize("spef, pending, code", [
    ("balanced.spef", None, 0),
    ("over.spef", None, 2),
    ("over.spef", "alduo:routed    not built\n", 2),
    ("over.spef", ROW, 0),
    ("balanced.spef", ROW, 1),
    ("light.spef", None, 1),
    ("garbled.spef", ROW, 1),
])
def test_exit_codes(tmp_path, spef, pending, code):
    assert cli(tmp_path, spef, pending)[0] == code


def test_skew_misses_are_listed_apart_from_other_failures(tmp_path):
    code, out = cli(tmp_path, "over.spef", ROW)
    assert "skew misses: 2, listed in" in out
    assert "  x/x_n at u2 A/A_N, tt: 101.18 ps" in out
    assert "worst: x/x_n at u2 A/A_N" in out
    assert "other failures: 0" in out


# OUTPUTS LOADED PAST MAX_CAPACITANCE
LOAD_ROW = f"{skew.PENDING_LOAD_ROW}    the csa4 nets load fa_dd_1 outputs past 7.5 fF\n"
OVERLOAD = "ss: max capacitance at u1/X: 9.5 fF against 7.5 fF"


def faked(monkeypatch, failures):
    figures = [skew.Figure("x/x_n", "u2 A/A_N", "ss", 40.0, 100.0, "latest")]
    monkeypatch.setattr(skew, "check", lambda *args: skew.Report(list(figures), list(failures)))


def test_overloads_are_told_apart():
    found = skew.overloads([OVERLOAD, "tt: max slew at u1/A: 0.6 ns against 0.5 ns",
                            "tt: min capacitance at u1/X: 1 fF against 2 fF"])
    assert found == [OVERLOAD]


@pytest.mark.parametrize("failures, pending, code", [
    ([OVERLOAD], None, 1),                                   # not listed
    ([OVERLOAD], LOAD_ROW, 0),                               # listed
    ([], LOAD_ROW, 1),                                       # stale row
    ([OVERLOAD, "tt: max slew at u1/A: 0.6 ns against 0.5 ns"], LOAD_ROW, 1),    # the row lists loads only
])
def test_overloads_under_their_row(tmp_path, monkeypatch, failures, pending, code):
    faked(monkeypatch, failures)
    result, out = cli(tmp_path, "balanced.spef", pending)
    assert result == code, out
    if code == 0:
        assert f"listed in {tmp_path / 'pending'} under {skew.PENDING_LOAD_ROW}: 1" in out
