import importlib.util
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np
import pytest

from alduo.spread import post

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "spread"
DECK = CASES / "pair.sp"
VDD = 1.6
STEP = 5e-12
TIME = np.arange(0, 5e-9 + STEP / 2, STEP)
LATER_RAIL = 1.6e-9          # the 50% crossing of the later input rail in every case
ENVIRONMENT = {"SIGNOFF_VDD": "1.6", "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "7",
               "SIGNOFF_SKEW_BOUND_PS": "100", "SIGNOFF_RESTORE_WINDOW_NS": "1", "SIGNOFF_RESTORE_LEVEL": "0.9"}


# WAVEFORMS OF THE CASE
@dataclass
class Instance:
    delay_ps: float = 100.0          # X's 50% crossing after the later input rail
    skew_ps: float = 20.0            # X_N's crossing less X's
    q_top: float = 1.0               # Q's final level, a share of VDD
    q_level_ns: float = 0.5          # when Q passes 0.9 VDD, after the later input rail
    x_n_stuck: bool = False          # X_N stays high
    a_n_leads: bool = False          # the complement input rail crosses first


def ramp(mid, rising, width=0.2e-9):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(TIME, [mid - width / 2, mid + width / 2], [low, high])


def rising_to(top, level_at, level=0.9, width=0.4e-9):
    """Q rises linearly to top x VDD and passes level x VDD at level_at."""
    start = level_at - width * level / top if top > level else level_at - width
    return np.interp(TIME, [start, start + width], [0.0, top * VDD])


def vectors(instances):
    found = {"time": TIME}
    for k, inst in enumerate(instances):
        first, second = LATER_RAIL - 0.1e-9, LATER_RAIL
        a_mid, a_n_mid = (second, first) if inst.a_n_leads else (first, second)
        found[f"v(k{k}_a)"] = ramp(a_mid, True, 1e-9)
        found[f"v(k{k}_a_n)"] = ramp(a_n_mid, False, 1e-9)
        x_mid = LATER_RAIL + inst.delay_ps * 1e-12
        found[f"v(k{k}_x)"] = ramp(x_mid, True)
        found[f"v(k{k}_x_n)"] = np.full_like(TIME, VDD) if inst.x_n_stuck else \
            ramp(x_mid + inst.skew_ps * 1e-12, False)
        found[f"v(x{k}.q)"] = rising_to(inst.q_top, LATER_RAIL + inst.q_level_ns * 1e-9)
    return found


def spread(count=100):
    """Instances whose delays differ, as mismatch gives."""
    return [Instance(delay_ps=100 + 0.3 * k) for k in range(count)]


def write_raw(path, found):
    names = list(found)
    lines = ["Title: spread post case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    body = np.stack([found[name] for name in names], axis=1).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body.tobytes())


def judge(module, instances, tmp_path):
    write_raw(tmp_path / "spread.raw", vectors(instances))
    result, lines = module.run(DECK, dict(ENVIRONMENT, SIGNOFF_DIR=str(tmp_path)))
    return result


def cli(module, tmp_path, monkeypatch, capsys, environment=None, deck=DECK):
    for name, value in (environment or dict(ENVIRONMENT, SIGNOFF_DIR=str(tmp_path))).items():
        monkeypatch.setenv(name, value)
    status = module.main([str(deck)])
    return status, capsys.readouterr().out


# CHECKS
# Each takes the post module, so that the planted bugs below run through them too.
def check_share(module, tmp_path):
    instances = spread()
    instances[10].skew_ps = 150
    instances[10].q_top = 0.5            # a second miss in the same instance
    instances[20].skew_ps = -150
    result = judge(module, instances, tmp_path)
    assert result.figures["ok_share"] == pytest.approx(0.98)
    assert result.figures["missed_instances"] == 2
    rows = (tmp_path / post.MISSES).read_text().splitlines()
    assert rows[0] == "corner\ttemp\tseed\tinstance\tslot\tevent\tfigure\tvalue"
    assert {tuple(row.split("\t")[:4]) for row in rows[1:]} == {("ss", "-40", "7", "10"), ("ss", "-40", "7", "20")}


def check_missing_crossing(module, tmp_path):
    instances = spread()
    instances[5].x_n_stuck = True
    result = judge(module, instances, tmp_path)
    assert result.figures["ok_share"] == pytest.approx(0.99)
    assert any(m.instance == 5 and "does not cross" in m.value for m in result.misses)


def check_skew_order(module, tmp_path):
    instances = spread()
    for k, inst in enumerate(instances):
        inst.skew_ps = (10 + 0.8 * k) * (1 if k % 2 else -1)
    forward = judge(module, instances, tmp_path).figures["skew_p99_ps"]
    mirrored = spread()
    for k, inst in enumerate(mirrored):
        inst.skew_ps = -instances[len(instances) - 1 - k].skew_ps
    backward = judge(module, mirrored, tmp_path).figures["skew_p99_ps"]
    expected = np.percentile([abs(inst.skew_ps) for inst in instances], 99)
    assert forward == pytest.approx(expected, abs=0.01)
    assert backward == pytest.approx(expected, abs=0.01)


def check_skew_bound(module, tmp_path):
    instances = spread()
    instances[0].skew_ps, instances[1].skew_ps = 101, -101
    instances[2].skew_ps, instances[3].skew_ps = 99, -99
    result = judge(module, instances, tmp_path)
    assert sorted({m.instance for m in result.misses}) == [0, 1]


def check_restore_level(module, tmp_path):
    instances = spread()
    instances[0].q_top = 0.899
    instances[1].q_top = 0.901
    result = judge(module, instances, tmp_path)
    assert [(m.instance, m.figure) for m in result.misses] == [(0, "restore Q")]


def check_restore_window(module, tmp_path):
    instances = spread()
    instances[0].q_level_ns = 1.001
    instances[1].q_level_ns = 0.999
    result = judge(module, instances, tmp_path)
    assert [(m.instance, m.figure) for m in result.misses] == [(0, "restore Q")]


def check_later_rail(module, tmp_path):
    # The window starts at the later input rail, whichever rail leads
    for leads in (False, True):
        instances = spread()
        for inst in instances:
            inst.a_n_leads = leads
            inst.q_level_ns = 0.95
        result = judge(module, instances, tmp_path)
        assert result.misses == [], f"a_n_leads={leads}"


def check_missing_waveforms(module, tmp_path, monkeypatch, capsys):
    status, out = cli(module, tmp_path, monkeypatch, capsys)
    assert status != 0 and "ok_share" not in out


def check_garbled_waveforms(module, tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "spread.raw", vectors(spread()))
    data = (tmp_path / "spread.raw").read_bytes()
    (tmp_path / "spread.raw").write_bytes(data[:len(data) - 1000])
    status, out = cli(module, tmp_path, monkeypatch, capsys)
    assert status != 0 and "ok_share" not in out


def check_no_mismatch(module, tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "spread.raw", vectors([Instance() for _ in range(100)]))
    status, out = cli(module, tmp_path, monkeypatch, capsys)
    assert status != 0 and "ok_share" not in out


def check_missing_parameter(module, tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "spread.raw", vectors(spread()))
    environment = dict(ENVIRONMENT, SIGNOFF_DIR=str(tmp_path))
    for name in ("SIGNOFF_SKEW_BOUND_PS", "SIGNOFF_RESTORE_WINDOW_NS", "SIGNOFF_RESTORE_LEVEL"):
        monkeypatch.delenv(name, raising=False)
        status, out = cli(module, tmp_path, monkeypatch, capsys,
                          {k: v for k, v in environment.items() if k != name})
        assert status != 0 and "ok_share" not in out, name


def check_garbled_manifest(module, tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "spread.raw", vectors(spread()))
    status, out = cli(module, tmp_path, monkeypatch, capsys, deck=CASES / "garbled_manifest.sp")
    assert status != 0 and "ok_share" not in out


def check_manifest_without_logic(module, tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "spread.raw", vectors(spread()))
    status, out = cli(module, tmp_path, monkeypatch, capsys, deck=CASES / "no_logic.sp")
    assert status != 0 and "ok_share" not in out


def check_prints_figures(module, tmp_path, monkeypatch, capsys):
    instances = spread()
    instances[3].skew_ps = 120
    write_raw(tmp_path / "spread.raw", vectors(instances))
    status, out = cli(module, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "ok_share = 0.99" in out.splitlines()
    assert any(line.startswith("skew_p99_ps = ") for line in out.splitlines())
    assert any(line.startswith("ss\t-40\t7\t3\t0\t") for line in out.splitlines())


JUDGED = [check_share, check_missing_crossing, check_skew_order, check_skew_bound, check_restore_level,
          check_restore_window, check_later_rail]
REFUSED = [check_missing_waveforms, check_garbled_waveforms, check_no_mismatch, check_missing_parameter,
           check_garbled_manifest, check_manifest_without_logic, check_prints_figures]


@pytest.mark.parametrize("check", JUDGED, ids=lambda c: c.__name__)
def test_judgement(check, tmp_path):
    check(post, tmp_path)


@pytest.mark.parametrize("check", REFUSED, ids=lambda c: c.__name__)
def test_command(check, tmp_path, monkeypatch, capsys):
    check(post, tmp_path, monkeypatch, capsys)


def test_each_rail_keeps_its_own_edges(tmp_path):
    instances = spread()
    instances[2].a_n_leads = True
    result = judge(post, instances, tmp_path)
    assert sorted(result.pin_edges_ns) == ["A", "A_N"]
    for rail in ("A", "A_N"):
        assert result.pin_edges_ns[rail] == pytest.approx([0.6] * len(instances), abs=0.01)


def test_percentile_of_one_skew_is_that_skew():
    assert post.skew_p99_ps([42.0]) == 42.0
    with pytest.raises(post.PostError):
        post.skew_p99_ps([])


# PLANTED BUGS
# Each patch is applied to a copy of post.py, which is loaded inside the package so that its
# relative imports resolve; every check listed against it must then fail.
PLANTED = {
    "count_misses.patch": [check_share],
    "crossing_missing_passes.patch": [check_missing_crossing],
    "skew_signed.patch": [check_skew_order, check_skew_bound],
    "percentile_unsorted.patch": [check_skew_order],
    "bound_slack.patch": [check_skew_bound],
    "level_half.patch": [check_restore_level],
    "window_slack.patch": [check_restore_window],
    "earlier_rail.patch": [check_later_rail],
    "error_reads_as_zero.patch": [check_missing_waveforms, check_garbled_waveforms, check_no_mismatch,
                                  check_missing_parameter, check_garbled_manifest],
    "no_mismatch_check.patch": [check_no_mismatch],
    "parameter_default.patch": [check_missing_parameter],
}


def planted(patch, tmp_path):
    need("patch")
    copy = tmp_path / "copy"
    (copy / "src" / "alduo" / "spread").mkdir(parents=True)
    shutil.copy(ROOT / "src" / "alduo" / "spread" / "post.py", copy / "src" / "alduo" / "spread" / "post.py")
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(CASES / patch)], check=True)
    name = f"alduo.spread.planted_{patch.split('.')[0]}"
    spec = importlib.util.spec_from_file_location(name, copy / "src" / "alduo" / "spread" / "post.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_a_planted_bug_is_caught(patch, tmp_path, monkeypatch, capsys):
    module = planted(patch, tmp_path)
    for check in PLANTED[patch]:
        folder = tmp_path / check.__name__
        folder.mkdir()
        with pytest.raises(AssertionError):
            if check in JUDGED:
                check(module, folder)
            else:
                check(module, folder, monkeypatch, capsys)


# COST FIGURES
def test_costs_come_from_the_run_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 12.5 \nNetlist loading time = 0.3\nTransient analysis time = 9.25\n")
    assert post.costs(log) == {"ngspice_elapsed_s": 12.5, "ngspice_tran_s": 9.25, "ngspice_setup_s": 3.25}


@pytest.mark.parametrize("text", ["Total elapsed time (seconds) = 12.5\n", "Transient analysis time = x\n", ""])
def test_a_log_without_both_times_gives_no_cost_figure(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    assert post.costs(tmp_path / "run.log") == {}
    assert post.costs(tmp_path / "missing.log") == {}


def test_a_run_without_times_says_so(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "spread.raw", vectors(spread()))
    status, out = cli(post, tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "note: run.log gives no ngspice times" in out
    assert not any(line.startswith("ngspice_") for line in out.splitlines())
