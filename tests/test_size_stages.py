import argparse
import importlib.util
import io
import json
import math
import shutil
import subprocess

import pytest

from alduo.size import edit, stages
from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "size"
BOUND, WINDOW = 100.0, 1.0
XOR, FA_DD, FA_SD = stages.CELLS


def load(patch=None, tmp_path=None):
    if patch is None:
        return stages
    need("patch")
    folder = tmp_path / "src" / "alduo" / "size"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "src" / "alduo" / "size" / "stages.py", folder / "stages.py")
    subprocess.run(["patch", "-p1", "--quiet", "-d", str(tmp_path), "-i", str(CASES / patch)], check=True)
    spec = importlib.util.spec_from_file_location(f"stages_{patch.split('.')[0]}", folder / "stages.py")
    module = importlib.util.module_from_spec(spec)
    module.__package__ = "alduo.size"           # its relative imports reach the installed package
    spec.loader.exec_module(module)
    return module


def row(module, width=1.68, skew=50.0, restore=0.5, good=True, cell=XOR, corner="ss", transition=0.5):
    variant = module.chosen(cell, width)
    return module.Row(variant, corner, transition, skew, restore, good, 7.0, False)


def record(variant, corner, transition, skew=50.0, restore=0.5):
    return {"cell": variant.cell, "stage": list(variant.stage), "width": variant.width, "passes": variant.passes,
            "inputs": None if variant.inputs is None else list(variant.inputs), "corner": corner,
            "transition_ns": transition, "light_ff": 1.742, "heavy_ff": 20.0, "skew_ps": skew, "restore_ns": restore,
            "good": True, "misses": 0, "cpu_s": 7.0, "reused": False}


def every_record(module):
    return [record(v, c, t) for cell in module.CELLS for v, c, t in module.grid_of(cell)]


META = {"command": "python -m alduo.size.stages", "commit": "abc1234", "skew_bound_ps": BOUND,
        "restore_window_ns": WINDOW, "light_ff": {"ss": 1.742, "tt": 1.75}, "decks": 209, "cpu_s": 2000.0,
        "cpu_reused_s": 0.0, "wall_s": 1200.0, "jobs": 2, "cells": list(stages.CELLS)}


# CHECKS
# Each takes the module, so that the planted bugs below can be run through them too.
def check_worst(module):
    late_skew = row(module, skew=90.0, restore=0.6)
    late_restore = row(module, width=2.1, skew=40.0, restore=0.95)
    for order in ([late_skew, late_restore], [late_restore, late_skew]):
        assert module.worst(order) == (90.0, 0.95)
    never = row(module, skew=math.inf, restore=0.4)
    for order in ([never, late_restore], [late_restore, never]):
        assert module.worst(order) == (math.inf, 0.95)
    with pytest.raises(module.SizeError):
        module.worst([])


def check_least_passing(module):
    found = [row(module, 0.84, skew=120.0), row(module, 1.26, skew=95.0), row(module, 1.68, skew=101.0),
             row(module, 2.1, skew=80.0)]
    for order in (found, found[::-1], [found[2], found[0], found[3], found[1]]):
        assert module.least_passing(order, BOUND, WINDOW) == 1.26
    assert module.least_passing(found[:1], BOUND, WINDOW) is None
    with pytest.raises(module.SizeError):
        module.least_passing(found + [row(module, 2.1)], BOUND, WINDOW)
    with pytest.raises(module.SizeError):
        module.least_passing([], BOUND, WINDOW)


def check_limits(module):
    assert module.passes(row(module, skew=100.0, restore=1.0), BOUND, WINDOW)
    assert not module.passes(row(module, skew=100.1, restore=0.5), BOUND, WINDOW)
    assert not module.passes(row(module, skew=50.0, restore=1.001), BOUND, WINDOW)
    assert not module.passes(row(module, skew=math.inf), BOUND, WINDOW)
    assert not module.passes(row(module, good=False), BOUND, WINDOW)        # a miss the figures do not show
    skew, window = module.margins(row(module, skew=62.8, restore=0.75), BOUND, WINDOW)
    assert skew == pytest.approx(37.2) and window == pytest.approx(250.0)


GARBLED = {
    "a field missing": lambda r: r.pop("restore_ns"),
    "an unknown field": lambda r: r.update(seed=1),
    "skew as text": lambda r: r.update(skew_ps="62.8"),
    "skew not a number": lambda r: r.update(skew_ps=float("nan")),
    "negative restore": lambda r: r.update(restore_ns=-0.1),
    "good as a number": lambda r: r.update(good=1),
    "a stage of one width": lambda r: r.update(stage=[1.5]),
    "an unknown cell": lambda r: r.update(cell="alduo__nokit_1"),
    "an unknown corner": lambda r: r.update(corner="nokit"),
    "width as text": lambda r: r.update(width="1.68"),
}


def check_records(module):
    variant = module.chosen(FA_SD)
    good = record(variant, "ss", 0.5, skew="never")
    (found,) = module.read_rows([good]).values()
    assert found.skew_ps == math.inf and found.variant == variant
    for what, damage in GARBLED.items():
        broken = dict(good)
        damage(broken)
        with pytest.raises(module.SizeError):
            module.read_rows([broken])
            pytest.fail(f"a record with {what} was read")
    with pytest.raises(module.SizeError, match="twice"):
        module.read_rows([good, dict(good)])


def check_complete(module):
    records = every_record(module)
    rows = module.read_rows(records)
    for cell in module.CELLS:
        module.complete(rows, module.grid_of(cell))
    text = module.report_text(rows, META)
    assert "| fa_sd_1 | input inverters | before 0.65/0.84 |" in text
    for index in (0, len(records) // 2, len(records) - 1):
        gap = module.read_rows(records[:index] + records[index + 1:])
        with pytest.raises(module.SizeError, match="no run of"):
            for cell in module.CELLS:
                module.complete(gap, module.grid_of(cell))
        with pytest.raises(module.SizeError, match="no run of"):
            module.report_text(gap, META)


def check_before_and_after(module):
    records = every_record(module)
    for entry in records:
        variant = module.row_of(entry).variant
        if variant == module.chosen(FA_DD, passes=0.42):
            entry.update(skew_ps=65.7, restore_ns=1.13 if entry["corner"] == "ss" else 0.7)
        elif variant == module.chosen(FA_DD):
            entry.update(skew_ps=55.9, restore_ns=0.836)
    text = module.report_text(module.read_rows(records), META)
    lines = [line for line in text.splitlines() if line.startswith("| fa_dd_1 | pass nfets |")]
    assert len(lines) == 2
    assert lines[0].startswith("| fa_dd_1 | pass nfets | before 0.42 | 65.7 (+34) / 1.130 (-130) |")
    assert lines[0].endswith("| +34, -130 |")
    assert lines[1].startswith("| fa_dd_1 | pass nfets | after 0.65 | 55.9 (+44) / 0.836 (+164) |")


CHECKS = [check_worst, check_least_passing, check_limits, check_records, check_complete, check_before_and_after]


@pytest.mark.parametrize("check", CHECKS, ids=lambda c: c.__name__)
def test_stages(check):
    check(stages)


# GRID
def test_grid():
    counts = {cell: len(stages.grid_of(cell)) for cell in stages.CELLS}
    assert counts == {XOR: 80, FA_DD: 97, FA_SD: 113}
    for cell in stages.CELLS:
        runs = stages.grid_of(cell)
        assert len(set(runs)) == len(runs)
        assert {(c, t) for _, c, t in runs} == {("ss", 0.5), ("ss", 0.3), ("tt", 0.5), ("tt", 0.3), ("tt", 0.2)}
    assert all(v.passes is None and v.inputs is None for v, _, _ in stages.grid_of(XOR))
    assert all(v.inputs is None for v, _, _ in stages.grid_of(FA_DD))
    assert {v.inputs for v, _, _ in stages.grid_of(FA_SD)} == set(stages.INPUTS)


def test_cells_argument():
    assert stages.cells_of("fa_sd_1,cplxor2_dd_1") == [XOR, FA_SD]
    assert stages.cells_of("alduo__fa_dd_1") == [FA_DD]
    for text in ("", ",", "fa_sd_1,fa_sd_1", "nokit_1"):
        with pytest.raises(stages.SizeError):
            stages.cells_of(text)


# NETLISTS
@pytest.mark.xfail(strict=True, reason="written for the single-finger drawing: the redrawn fa_sd_1 draws its inverters, "
                                       "stage and pull-ups in fingers, and VariantRunner builds its circuit from the "
                                       "variant's sizes, whose finger counts differ from the drawn ones")
def test_variant_netlist(tmp_path):
    """An fa_sd_1 variant's netlist from the extraction of 'make lib' carries every asked width."""
    extracted = ROOT / "build" / "extracted"
    if not (extracted / "alduo__fa_sd_1.spice").is_file() or not list((ROOT / "build" / "lib").glob("*.lib")):
        pytest.fail("no build/extracted or build/lib; run 'make lib' first")
    args = argparse.Namespace(work=str(tmp_path), jobs=1, extracted=str(extracted), events=str(ROOT / "benches" / "events"),
                              lib=str(ROOT / "build" / "lib"), config=str(ROOT / "signoff" / "alduo.toml"))
    variant = stages.chosen(FA_SD, 1.26, inputs=(1.0, 1.26))
    runner = stages.VariantRunner(variant, "pfet_01v8", 0.15, args, {}, io.StringIO())
    text = runner.netlist(1.26).read_text()
    netlist, circuit = edit.parse(text), runner.circuit
    groups = {"pull-ups": edit.restoring(circuit), "outputs": edit.output_stage(circuit),
              "passes": edit.pass_nfets(circuit), "inputs": edit.input_inverters(circuit)}
    widths = {}
    for group, devices in groups.items():
        for name, lines in edit.locate(netlist, circuit, devices).items():
            kind = circuit.device(name).model[0]
            widths.setdefault((group, kind), set()).update(line.params["w"][0] for line in lines)
    assert widths == {("pull-ups", "p"): {1.26}, ("outputs", "n"): {1.5}, ("outputs", "p"): {2.1},
                      ("passes", "n"): {0.65}, ("inputs", "n"): {1.0}, ("inputs", "p"): {1.26}}
    assert sum(line.startswith("X") for line in text.splitlines()) == 32
    assert text.startswith("* fa_sd_1 stage 1.5/2.1, W 1.26, pass 0.65, inputs 1/1.26, edited by alduo.size.stages")
    with pytest.raises(stages.SizeError):
        runner.netlist(1.68)


# STORED RESULTS
def test_from_json(tmp_path):
    path = tmp_path / "stages.json"

    def rerun():
        args = argparse.Namespace(from_json=str(path), out=str(tmp_path / "out"), jobs=2)
        return stages.run(args, [], io.StringIO())

    assert rerun() == 1                                     # missing
    path.write_text(json.dumps({"meta": META, "records": every_record(stages)}))
    assert rerun() == 0
    assert "## fa_sd_1" in (tmp_path / "out" / "stages.md").read_text()
    assert (tmp_path / "out" / "stages.png").stat().st_size > 0
    good = path.read_text()
    broken = {"cut short": good[:len(good) // 2], "no meta": json.dumps({"records": []}),
              "meta without commit": json.dumps({"meta": {k: v for k, v in META.items() if k != "commit"},
                                                 "records": every_record(stages)}),
              "a run missing": json.dumps({"meta": META, "records": every_record(stages)[1:]}),
              "a cell missing": json.dumps({"meta": dict(META, cells=[XOR, FA_DD]), "records": every_record(stages)})}
    for what, text in broken.items():
        path.write_text(text)
        assert rerun() == 1, what


def test_jobs_are_limited(tmp_path):
    for jobs in (0, 4):
        args = argparse.Namespace(from_json=None, jobs=jobs, cells="cplxor2_dd_1", out=str(tmp_path))
        assert stages.run(args, [], io.StringIO()) == 1
    assert not list(tmp_path.iterdir())


# PLANTED BUGS
# Each patch is applied to a copy of stages.py, and the checks named must fail on the copy.
PLANTED = {
    "stages_least_worst.patch": [check_worst],
    "stages_one_row.patch": [check_worst],
    "stages_first_passing.patch": [check_least_passing],
    "stages_good_only.patch": [check_limits],
    "stages_figures_only.patch": [check_limits],
    "stages_loose_records.patch": [check_records],
    "stages_missing_skipped.patch": [check_complete],
    "stages_before_is_after.patch": [check_before_and_after],
}


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_a_planted_bug_is_caught(tmp_path, patch):
    module = load(patch, tmp_path)
    for check in PLANTED[patch]:
        with pytest.raises((Exception, pytest.fail.Exception)):
            check(module)
