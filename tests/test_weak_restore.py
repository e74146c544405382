"""Whether the weak-restore fault loses only at the slow corner: on the patched copy the tt item of
cplxor2_dd_1-good must still pass (signoff sim at tt, the row's two samples)."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

PATCH = ROOT / "tests" / "faults" / "weak_restore.patch"
BENCH = "spread_cplxor2_dd_1"
ROW = "cplxor2_dd_1-good"
SAMPLES = 2
COPIED = ("src", "sizing", "signoff", "cells", "lef", "benches", "pyproject.toml")


def tt_item(text):
    """The row's verdict, mean and limit at tt from signoff sim's output, which must hold exactly one."""
    found = re.findall(rf"^row {re.escape(ROW)}, (met|missed): ([0-9.eE+-]+) share of instances "
                       rf"\(at least ([0-9.eE+-]+)\) at tt, mean of (\d+) samples$", text, re.M)
    if len(found) != 1:
        raise AssertionError(f"signoff sim printed {len(found)} tt items of {ROW}, not one:\n{text[-2000:]}")
    verdict, mean, least, samples = found[0]
    if int(samples) != SAMPLES:
        raise AssertionError(f"the tt item is a mean of {samples} samples, not {SAMPLES}")
    return verdict == "met", float(mean), float(least)


def test_the_tt_item_is_read():
    line = "row cplxor2_dd_1-good, {}: {} share of instances (at least 0.99) at tt, mean of 2 samples\n"
    assert tt_item("other text\n" + line.format("met", "1")) == (True, 1.0, 0.99)
    assert tt_item(line.format("missed", "0.97")) == (False, 0.97, 0.99)
    for broken in ("", line.format("met", "one"), line.format("met", "1") * 2,
                   line.format("met", "1").replace("at tt", "at ss"),
                   line.format("met", "1").replace("mean of 2", "mean of 3")):
        with pytest.raises(AssertionError):
            tt_item(broken)


# Listed miss: cplxor2_dd_1's tt item is itself marginal at the chosen width (0.99), because a few mismatch
# instances let A's 100 ps rail skew through whatever the pull-up width; at 1.05 um the patched copy gives 0.95
# at tt (0.94 and 0.96), and at 1.26 and 1.365 um it gave 0.98, so no narrower pull-up loses at ss alone.
@pytest.mark.xfail(strict=True, reason="the tt item of cplxor2_dd_1-good is marginal (0.99 at 1.47 um) and "
                                       "misses on the patched copy too (0.95 at 1.05 um)")
def test_weak_restore_passes_at_tt(tmp_path):
    for tool in ("signoff", "patch", "magic"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    built = ROOT / "build" / "gds"
    if not built.is_dir():
        pytest.fail(f"no {built}; run 'make lib' first")

    # Patched copy, with the other cells as built
    copy = tmp_path / "copy"
    copy.mkdir()
    for name in COPIED:
        source = ROOT / name
        (shutil.copytree if source.is_dir() else shutil.copy)(source, copy / name)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    (copy / ".venv").symlink_to(ROOT / ".venv")        # the bench's post script runs from it
    shutil.copytree(built, copy / "build" / "gds")
    shutil.copytree(ROOT / "build" / "lef", copy / "build" / "lef")
    drawn = subprocess.run([sys.executable, "-m", "alduo", "cell", "cplxor2_dd", "-o", "build/gds"], cwd=copy,
                           capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(copy / "src")))
    assert drawn.returncode == 0, drawn.stderr

    run = subprocess.run(["signoff", "sim", "signoff/alduo.toml", BENCH, "--corner", "tt",
                          "--samples", str(SAMPLES)], cwd=copy, capture_output=True, text=True, timeout=1800)
    # signoff sim exits 1 where a row is missed, and its row line says so
    assert run.returncode in (0, 1), run.stdout[-2000:] + run.stderr[-2000:]
    met, mean, least = tt_item(run.stdout)
    assert met and mean >= least, (mean, least)
